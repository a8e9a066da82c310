* netlisted by xschem from xschem/stage1.sch
.subckt stage1 rfin vb1 x vdd vss
*.PININFO rfin:I vb1:I x:O vdd:B vss:B
XCblock1 rfin blocked cap_cmim w=28.81u l=28.81u m=1
XCblock2 rfin blocked cap_cmim w=28.81u l=28.81u m=1
XCblock3 rfin blocked cap_cmim w=28.81u l=28.81u m=1
XCblock4 rfin blocked cap_cmim w=28.81u l=28.81u m=1
XCblock5 rfin blocked cap_cmim w=28.81u l=28.81u m=1
XCblock6 rfin blocked cap_cmim w=28.81u l=28.81u m=1
XCblock7 rfin blocked cap_cmim w=28.81u l=28.81u m=1
XCblock8 rfin blocked cap_cmim w=28.81u l=28.81u m=1
XLg blocked g1 vss inductor2 w=10u s=2.1u d=174.93u nr_r=3 m=1
XRb vb1 g1 vss rppd w=1u l=19.19u m=1 b=0
XM1 c1 g1 s1 vss sg13_lv_nmos w=38u l=0.13u ng=19 m=1
XCex1 g1 s1 cap_cmim w=10.38u l=10.38u m=1
XLs s1 vss vss inductor2 w=10u s=2.1u d=294.89u nr_r=1 m=1
XM1c x vdd c1 vss sg13_lv_nmos w=38u l=0.13u ng=19 m=1
XLd1 x vdd vss inductor2 w=10u s=2.1u d=240.4u nr_r=2 m=1
.ends
