* VDUM reference ladder for the testbenches
.subckt vdum_ladder VREF VSS T0 T1 T2 T3 T4 T5 T6 T7
* rhigh, w=1u, about 130 kOhm in all, so about 9 uA from VREF at tt
* Taps at 0.485 to 0.744 of VREF in steps of 3.7%, which moves RBLD by about 40 mV at ff and 1.32 V.
* Offset and step put every process's balance point on the extracted column, with the macro's
* reference surroundings, within a third of a step of a tap, so no process lies halfway between
* two codes, where their margins would tie.
* Each length is short by 0.12 um for the contact resistance at both ends.
XRB T0 VSS VSS rhigh w=1u l=42.77u
XR1 T1 T0 VSS rhigh w=1u l=3.154u
XR2 T2 T1 VSS rhigh w=1u l=3.154u
XR3 T3 T2 VSS rhigh w=1u l=3.154u
XR4 T4 T3 VSS rhigh w=1u l=3.154u
XR5 T5 T4 VSS rhigh w=1u l=3.154u
XR6 T6 T5 VSS rhigh w=1u l=3.154u
XR7 T7 T6 VSS rhigh w=1u l=3.154u
XRT VREF T7 VSS rhigh w=1u l=22.56u
.ends vdum_ladder
