ihp_rsil_mismatch: 200 copies of one segment of each candidate, to be run on the mismatch sections

.param idc = 100u
.subckt ten
.param idc = 100u
ia0 0 a0 dc {idc}
ia1 0 a1 dc {idc}
ia2 0 a2 dc {idc}
ia3 0 a3 dc {idc}
ia4 0 a4 dc {idc}
ia5 0 a5 dc {idc}
ia6 0 a6 dc {idc}
ia7 0 a7 dc {idc}
ia8 0 a8 dc {idc}
ia9 0 a9 dc {idc}
xa0 a0 0 0 rsil w=2u l=37u
xa1 a1 0 0 rsil w=2u l=37u
xa2 a2 0 0 rsil w=2u l=37u
xa3 a3 0 0 rsil w=2u l=37u
xa4 a4 0 0 rsil w=2u l=37u
xa5 a5 0 0 rsil w=2u l=37u
xa6 a6 0 0 rsil w=2u l=37u
xa7 a7 0 0 rsil w=2u l=37u
xa8 a8 0 0 rsil w=2u l=37u
xa9 a9 0 0 rsil w=2u l=37u
ib0 0 b0 dc {idc}
ib1 0 b1 dc {idc}
ib2 0 b2 dc {idc}
ib3 0 b3 dc {idc}
ib4 0 b4 dc {idc}
ib5 0 b5 dc {idc}
ib6 0 b6 dc {idc}
ib7 0 b7 dc {idc}
ib8 0 b8 dc {idc}
ib9 0 b9 dc {idc}
xb0 b0 0 0 rppd w=4u l=1.78u
xb1 b1 0 0 rppd w=4u l=1.78u
xb2 b2 0 0 rppd w=4u l=1.78u
xb3 b3 0 0 rppd w=4u l=1.78u
xb4 b4 0 0 rppd w=4u l=1.78u
xb5 b5 0 0 rppd w=4u l=1.78u
xb6 b6 0 0 rppd w=4u l=1.78u
xb7 b7 0 0 rppd w=4u l=1.78u
xb8 b8 0 0 rppd w=4u l=1.78u
xb9 b9 0 0 rppd w=4u l=1.78u
ic0 0 c0 dc {idc}
ic1 0 c1 dc {idc}
ic2 0 c2 dc {idc}
ic3 0 c3 dc {idc}
ic4 0 c4 dc {idc}
ic5 0 c5 dc {idc}
ic6 0 c6 dc {idc}
ic7 0 c7 dc {idc}
ic8 0 c8 dc {idc}
ic9 0 c9 dc {idc}
xc0 c0 0 0 rhigh w=10u l=0.85u
xc1 c1 0 0 rhigh w=10u l=0.85u
xc2 c2 0 0 rhigh w=10u l=0.85u
xc3 c3 0 0 rhigh w=10u l=0.85u
xc4 c4 0 0 rhigh w=10u l=0.85u
xc5 c5 0 0 rhigh w=10u l=0.85u
xc6 c6 0 0 rhigh w=10u l=0.85u
xc7 c7 0 0 rhigh w=10u l=0.85u
xc8 c8 0 0 rhigh w=10u l=0.85u
xc9 c9 0 0 rhigh w=10u l=0.85u
.ends ten
xt0 ten
xt1 ten
xt2 ten
xt3 ten
xt4 ten
xt5 ten
xt6 ten
xt7 ten
xt8 ten
xt9 ten
xt10 ten
xt11 ten
xt12 ten
xt13 ten
xt14 ten
xt15 ten
xt16 ten
xt17 ten
xt18 ten
xt19 ten

.control
set num_threads=1
op
* every node as "name = value", for ihp_rsil.sh
print all
.endc

.end
