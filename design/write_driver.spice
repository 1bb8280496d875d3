* write and writeback driver with input latch
.subckt write_driver WB DL Q WLE WBL VDD VSS
* select inverters
XPWBI WBB WB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNWBI WBB WB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPLEI WLEB WLE VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNLEI WLEB WLE VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* data select, WB high takes the sense-amplifier data
XNMQ Q WB M VSS sg13_lv_nmos w=0.3u l=0.13u
XPMQ Q WBB M VDD sg13_lv_pmos w=0.3u l=0.13u
XNMD DL WBB M VSS sg13_lv_nmos w=0.3u l=0.13u
XPMD DL WB M VDD sg13_lv_pmos w=0.3u l=0.13u

* latch, open while WLE is high
* The pass gate is stronger than the gated feedback, so M overwrites the held level without a fight.
XNLI M WLE L VSS sg13_lv_nmos w=0.6u l=0.13u
XPLI M WLEB L VDD sg13_lv_pmos w=0.6u l=0.13u
XPLF LB L VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNLF LB L VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPKB LK LB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNKB LK LB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNKG LK WLEB L VSS sg13_lv_nmos w=0.15u l=0.13u
XPKG LK WLE L VDD sg13_lv_pmos w=0.15u l=0.13u

* WBL driver
* WBL carries sixteen write-device drains and 21.5 fF of wire in the drawn column, and must settle early in the write window.
XPO WBL LB VDD VDD sg13_lv_pmos w=2u l=0.13u
XNO WBL LB VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends write_driver
