* write and writeback driver
.subckt write_driver WB DL Q WBL VDD VSS
* select inverter, minimum size because WB holds still through a run of reads
XPWBI WBB WB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNWBI WBB WB VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* data select, WB high takes the sense-amplifier data
* Both inputs hold still while WBL matters: Q is held by the amplifier's latch until the
* next sense and DL by its register, so WBL needs no latch of its own.
XNMQ Q WB M VSS sg13_lv_nmos w=0.3u l=0.13u
XPMQ Q WBB M VDD sg13_lv_pmos w=0.3u l=0.13u
XNMD DL WBB M VSS sg13_lv_nmos w=0.3u l=0.13u
XPMD DL WB M VDD sg13_lv_pmos w=0.3u l=0.13u

* WBL driver
* WBL carries sixteen write-device drains and about 30 fF of wire, and settles in well
* under a nanosecond, long before the write window.
XPMI MB M VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNMI MB M VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPO WBL MB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNO WBL MB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends write_driver
