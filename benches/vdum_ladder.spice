* VDUM reference ladder for the testbenches
.subckt vdum_ladder VREF VSS T0 T1 T2 T3 T4 T5 T6 T7
* rhigh, w=1u, about 120 kOhm in all, so 10 uA from VREF
* Taps at 0.605 to 0.698 of VREF in steps of 1.33%, which moves RBLD by at most 15 mV at 1.32 V.
XRB T0 VSS VSS rhigh w=1u l=53.4u
XR1 T1 T0 VSS rhigh w=1u l=1.05u
XR2 T2 T1 VSS rhigh w=1u l=1.05u
XR3 T3 T2 VSS rhigh w=1u l=1.05u
XR4 T4 T3 VSS rhigh w=1u l=1.05u
XR5 T5 T4 VSS rhigh w=1u l=1.05u
XR6 T6 T5 VSS rhigh w=1u l=1.05u
XR7 T7 T6 VSS rhigh w=1u l=1.05u
XRT VREF T7 VSS rhigh w=1u l=26.6u
.ends vdum_ladder
