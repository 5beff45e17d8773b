.subckt leaf a b vss
xq1 a b t vss npn13G2 Nx=2 ; tail
xm1 t b vss vss sg13_lv_nmos w=1u l=0.13u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr1 a vss vss rppd w=1u l=2u
.ends leaf
.subckt upper p q vss
x1 p mid vss leaf
x2 mid q vss leaf
.ends upper
