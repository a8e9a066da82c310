* netlisted by xschem from xschem/notch_bias.sch
.subckt notch_bias nset2 nset1 nset0 inotch vdd vss
*.PININFO nset2:I nset1:I nset0:I inotch:O vdd:B vss:B
XMa ngate ngate vss vss sg13_lv_nmos w=80u l=1u ng=40 m=1
XMb pgate ngate source vss sg13_lv_nmos w=640u l=1u ng=320 m=1
XRs source vss vss rppd w=2u l=53.8u m=1 b=0
XMc ngate pgate vdd vdd sg13_lv_pmos w=12u l=2u ng=6 m=1
XMd pgate pgate vdd vdd sg13_lv_pmos w=12u l=2u ng=6 m=1
XMs1 kick vss vdd vdd sg13_lv_pmos w=0.3u l=5u ng=1 m=1
XMs2 kick ngate vss vss sg13_lv_nmos w=40u l=1u ng=20 m=1
XMs3 pgate kick ngate vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XMo inotch pgate vdd vdd sg13_lv_pmos w=48u l=2u ng=24 m=1
XMo0 leg0 pgate vdd vdd sg13_lv_pmos w=6u l=2u ng=3 m=1
XMo1 leg1 pgate vdd vdd sg13_lv_pmos w=12u l=2u ng=6 m=1
XMo2 leg2 pgate vdd vdd sg13_lv_pmos w=24u l=2u ng=12 m=1
XMw0 leg0 nset0 inotch vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMw1 leg1 nset1 inotch vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XMw2 leg2 nset2 inotch vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1
.ends
