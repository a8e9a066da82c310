* netlisted by xschem from a test case
.subckt pair in out vdd vss
*.PININFO in:I out:O vdd:B vss:B
XM1 out in mid vss sg13_lv_nmos w=12u l=0.5u ng=4 m=1
XM2 mid vdd vss vss sg13_lv_nmos w=6u l=0.5u ng=2 m=1
XMd1 vss vss vss vss sg13_lv_nmos w=3u l=0.5u ng=1 m=1
XMd2 vss vss vss vss sg13_lv_nmos w=3u l=0.5u ng=1 m=1
XC1 out vss cap_cmim w=9u l=9u m=1
.ends
