* VDUM reference ladder for the testbenches
.subckt vdum_ladder VREF VSS T0 T1 T2 T3 T4 T5 T6 T7
* rhigh, w=1u, about 130 kOhm in all, so about 9 uA from VREF at tt
* Taps at 0.400 to 0.659 of VREF in steps of 3.7%, which moves RBLD by about 40 mV at ff and 1.32 V.
* The offset puts every process's best code, with the trim's '1' reserve, at least 9 mV ahead of
* its neighbours on the extracted column with the macro's reference surroundings, and leaves a
* code to spare at each end.
* Each length is short by 0.12 um for the contact resistance at both ends.
XRB T0 VSS VSS rhigh w=1u l=35.24u
XR1 T1 T0 VSS rhigh w=1u l=3.154u
XR2 T2 T1 VSS rhigh w=1u l=3.154u
XR3 T3 T2 VSS rhigh w=1u l=3.154u
XR4 T4 T3 VSS rhigh w=1u l=3.154u
XR5 T5 T4 VSS rhigh w=1u l=3.154u
XR6 T6 T5 VSS rhigh w=1u l=3.154u
XR7 T7 T6 VSS rhigh w=1u l=3.154u
XRT VREF T7 VSS rhigh w=1u l=30.09u
.ends vdum_ladder
