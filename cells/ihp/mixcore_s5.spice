* Mixer core at size 5: eight switches, BB capacitors and Rp
.subckt mixcore_s5 RF LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 BB0 BB1 BB2 BB3 BB4 BB5 BB6 BB7 VSS

* SWITCHES, five fingers of 2.55 um, two shorted dummies at each end
XS0 BB0 LO0 RF VSS sg13_lv_nmos w=2.55u l=0.13u ng=1 m=5
XDL0 RF VSS RF VSS sg13_lv_nmos w=2.55u l=0.13u ng=1 m=2
XDR0 BB0 VSS BB0 VSS sg13_lv_nmos w=2.55u l=0.13u ng=1 m=2
XS1 BB1 LO1 RF VSS sg13_lv_nmos w=2.55u l=0.13u ng=1 m=5
XDL1 RF VSS RF VSS sg13_lv_nmos w=2.55u l=0.13u ng=1 m=2
XDR1 BB1 VSS BB1 VSS sg13_lv_nmos w=2.55u l=0.13u ng=1 m=2
XS2 BB2 LO2 RF VSS sg13_lv_nmos w=2.55u l=0.13u ng=1 m=5
XDL2 RF VSS RF VSS sg13_lv_nmos w=2.55u l=0.13u ng=1 m=2
XDR2 BB2 VSS BB2 VSS sg13_lv_nmos w=2.55u l=0.13u ng=1 m=2
XS3 BB3 LO3 RF VSS sg13_lv_nmos w=2.55u l=0.13u ng=1 m=5
XDL3 RF VSS RF VSS sg13_lv_nmos w=2.55u l=0.13u ng=1 m=2
XDR3 BB3 VSS BB3 VSS sg13_lv_nmos w=2.55u l=0.13u ng=1 m=2
XS4 BB4 LO4 RF VSS sg13_lv_nmos w=2.55u l=0.13u ng=1 m=5
XDL4 RF VSS RF VSS sg13_lv_nmos w=2.55u l=0.13u ng=1 m=2
XDR4 BB4 VSS BB4 VSS sg13_lv_nmos w=2.55u l=0.13u ng=1 m=2
XS5 BB5 LO5 RF VSS sg13_lv_nmos w=2.55u l=0.13u ng=1 m=5
XDL5 RF VSS RF VSS sg13_lv_nmos w=2.55u l=0.13u ng=1 m=2
XDR5 BB5 VSS BB5 VSS sg13_lv_nmos w=2.55u l=0.13u ng=1 m=2
XS6 BB6 LO6 RF VSS sg13_lv_nmos w=2.55u l=0.13u ng=1 m=5
XDL6 RF VSS RF VSS sg13_lv_nmos w=2.55u l=0.13u ng=1 m=2
XDR6 BB6 VSS BB6 VSS sg13_lv_nmos w=2.55u l=0.13u ng=1 m=2
XS7 BB7 LO7 RF VSS sg13_lv_nmos w=2.55u l=0.13u ng=1 m=5
XDL7 RF VSS RF VSS sg13_lv_nmos w=2.55u l=0.13u ng=1 m=2
XDR7 BB7 VSS BB7 VSS sg13_lv_nmos w=2.55u l=0.13u ng=1 m=2

* BASEBAND CAPACITORS, top plate on BB, one 30 by 30 um unit each
XC0 BB0 VSS cap_cmim w=30u l=30u m=1
XC1 BB1 VSS cap_cmim w=30u l=30u m=1
XC2 BB2 VSS cap_cmim w=30u l=30u m=1
XC3 BB3 VSS cap_cmim w=30u l=30u m=1
XC4 BB4 VSS cap_cmim w=30u l=30u m=1
XC5 BB5 VSS cap_cmim w=30u l=30u m=1
XC6 BB6 VSS cap_cmim w=30u l=30u m=1
XC7 BB7 VSS cap_cmim w=30u l=30u m=1

* RP, 62.0 ohm from two 124 ohm segments of salicided n+ poly in parallel
XRP1 RF VSS VSS rsil w=2u l=34.5u
XRP2 RF VSS VSS rsil w=2u l=34.5u
.ends mixcore_s5
