* netlisted by xschem from xschem/notch.sch
.subckt notch x inotch vdd vss
*.PININFO x:B inotch:I vdd:B vss:B
XLf x gate vss inductor2 w=10u s=2.1u d=221.96u nr_r=2 m=1
XCn1 x vss cap_cmim w=26.56u l=26.56u m=1
XCn2 x vss cap_cmim w=26.56u l=26.56u m=1
xcore gate inotch vdd vss notch_core
.ends

* expanding   symbol:  notch_core.sym # of pins=4
.subckt notch_core gate inotch vdd vss
*.PININFO gate:I inotch:I vdd:B vss:B
XMn vdd gate src vss sg13_lv_nmos w=240u l=0.5u ng=120 m=1
XMnd1 vss vss vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMnd2 vss vss vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMr inotch inotch vss vss sg13_lv_nmos w=8u l=0.5u ng=2 m=1
XMt src inotch vss vss sg13_lv_nmos w=64u l=0.5u ng=16 m=1
XMmd1 vss vss vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XMmd2 vss vss vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XCf1 src vss cap_cmim w=4.28u l=4.28u m=1
XCf2 src vss cap_cmim w=4.28u l=4.28u m=1
XCf3 src vss cap_cmim w=4.28u l=4.28u m=1
XCf4 src vss cap_cmim w=4.28u l=4.28u m=1
XCf5 src vss cap_cmim w=4.28u l=4.28u m=1
XCf6 src vss cap_cmim w=4.28u l=4.28u m=1
XCf7 src vss cap_cmim w=4.28u l=4.28u m=1
XCf8 src vss cap_cmim w=4.28u l=4.28u m=1
XCf9 src vss cap_cmim w=4.28u l=4.28u m=1
XCf10 src vss cap_cmim w=4.28u l=4.28u m=1
XCf11 src vss cap_cmim w=4.28u l=4.28u m=1
XCf12 src vss cap_cmim w=4.28u l=4.28u m=1
XCf13 src vss cap_cmim w=4.28u l=4.28u m=1
XCf14 src vss cap_cmim w=4.28u l=4.28u m=1
XCf15 src vss cap_cmim w=4.28u l=4.28u m=1
XCf16 src vss cap_cmim w=4.28u l=4.28u m=1
XCf17 src vss cap_cmim w=4.28u l=4.28u m=1
XCf18 src vss cap_cmim w=4.28u l=4.28u m=1
XCf19 src vss cap_cmim w=4.28u l=4.28u m=1
XCf20 src vss cap_cmim w=4.28u l=4.28u m=1
XCf21 src vss cap_cmim w=4.28u l=4.28u m=1
XCf22 src vss cap_cmim w=4.28u l=4.28u m=1
XCf23 src vss cap_cmim w=4.28u l=4.28u m=1
XCf24 src vss cap_cmim w=4.28u l=4.28u m=1
XCf25 src vss cap_cmim w=4.28u l=4.28u m=1
XCf26 src vss cap_cmim w=4.28u l=4.28u m=1
XCfd1 vss vss cap_cmim w=4.28u l=4.28u m=1
XCfd2 vss vss cap_cmim w=4.28u l=4.28u m=1
XCfd3 vss vss cap_cmim w=4.28u l=4.28u m=1
XCfd4 vss vss cap_cmim w=4.28u l=4.28u m=1
XCfd5 vss vss cap_cmim w=4.28u l=4.28u m=1
XCfd6 vss vss cap_cmim w=4.28u l=4.28u m=1
XCfd7 vss vss cap_cmim w=4.28u l=4.28u m=1
XCfd8 vss vss cap_cmim w=4.28u l=4.28u m=1
XCfd9 vss vss cap_cmim w=4.28u l=4.28u m=1
XCfd10 vss vss cap_cmim w=4.28u l=4.28u m=1
XCfd11 vss vss cap_cmim w=4.28u l=4.28u m=1
XCfd12 vss vss cap_cmim w=4.28u l=4.28u m=1
XCfd13 vss vss cap_cmim w=4.28u l=4.28u m=1
XCfd14 vss vss cap_cmim w=4.28u l=4.28u m=1
XCfd15 vss vss cap_cmim w=4.28u l=4.28u m=1
XCfd16 vss vss cap_cmim w=4.28u l=4.28u m=1
XCfd17 vss vss cap_cmim w=4.28u l=4.28u m=1
XCfd18 vss vss cap_cmim w=4.28u l=4.28u m=1
XCfd19 vss vss cap_cmim w=4.28u l=4.28u m=1
XCfd20 vss vss cap_cmim w=4.28u l=4.28u m=1
XCfd21 vss vss cap_cmim w=4.28u l=4.28u m=1
XCfd22 vss vss cap_cmim w=4.28u l=4.28u m=1
XCfd23 vss vss cap_cmim w=4.28u l=4.28u m=1
XCfd24 vss vss cap_cmim w=4.28u l=4.28u m=1
XCfd25 vss vss cap_cmim w=4.28u l=4.28u m=1
XCfd26 vss vss cap_cmim w=4.28u l=4.28u m=1
XCfd27 vss vss cap_cmim w=4.28u l=4.28u m=1
XCfd28 vss vss cap_cmim w=4.28u l=4.28u m=1
XCfd29 vss vss cap_cmim w=4.28u l=4.28u m=1
XCfd30 vss vss cap_cmim w=4.28u l=4.28u m=1
.ends
