* netlisted by xschem from xschem/notch_core.sch
.subckt notch_core gate inotch vdd vss
*.PININFO gate:I inotch:I vdd:B vss:B
XMn vdd gate src vss sg13_lv_nmos w=144u l=0.5u ng=72 m=1
XMnd1 vss vss vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMnd2 vss vss vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMr inotch inotch vss vss sg13_lv_nmos w=8u l=0.5u ng=2 m=1
XMt src inotch vss vss sg13_lv_nmos w=32u l=0.5u ng=8 m=1
XMmd1 vss vss vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XMmd2 vss vss vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XCf1 src vss cap_cmim w=10u l=10u m=1
XCf2 src vss cap_cmim w=10u l=10u m=1
XCf3 src vss cap_cmim w=10u l=10u m=1
XCf4 src vss cap_cmim w=10u l=10u m=1
XCfd1 vss vss cap_cmim w=10u l=10u m=1
XCfd2 vss vss cap_cmim w=10u l=10u m=1
XCfd3 vss vss cap_cmim w=10u l=10u m=1
XCfd4 vss vss cap_cmim w=10u l=10u m=1
XCfd5 vss vss cap_cmim w=10u l=10u m=1
XCfd6 vss vss cap_cmim w=10u l=10u m=1
XCfd7 vss vss cap_cmim w=10u l=10u m=1
XCfd8 vss vss cap_cmim w=10u l=10u m=1
XCfd9 vss vss cap_cmim w=10u l=10u m=1
XCfd10 vss vss cap_cmim w=10u l=10u m=1
XCfd11 vss vss cap_cmim w=10u l=10u m=1
XCfd12 vss vss cap_cmim w=10u l=10u m=1
.ends
