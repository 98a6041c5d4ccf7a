* Wader-Quad LO buffer: two source followers, AC-coupled into the mixer gates
.subckt wq_buffer vdda vss inp inn nbuf en outp outn

* followers, gm near 30 mS at 1.6 mA into about 100 fF of mixer gate and wire
xfollow_p vdda inp sp vss sg13_lv_nmos w=40u l=0.13u ng=20
xfollow_n vdda inn sn vss sg13_lv_nmos w=40u l=0.13u ng=20

* tails, 4 units of 400 uA each
xtail_p1 sp nbuf sp_ft vss sg13_lv_nmos w=20u l=0.5u ng=8
xtail_p2 sp nbuf sp_ft vss sg13_lv_nmos w=20u l=0.5u ng=8
xtail_p3 sp nbuf sp_ft vss sg13_lv_nmos w=20u l=0.5u ng=8
xtail_p4 sp nbuf sp_ft vss sg13_lv_nmos w=20u l=0.5u ng=8
xtail_n1 sn nbuf sn_ft vss sg13_lv_nmos w=20u l=0.5u ng=8
xtail_n2 sn nbuf sn_ft vss sg13_lv_nmos w=20u l=0.5u ng=8
xtail_n3 sn nbuf sn_ft vss sg13_lv_nmos w=20u l=0.5u ng=8
xtail_n4 sn nbuf sn_ft vss sg13_lv_nmos w=20u l=0.5u ng=8

* footers, on with en, which also cut the tails' leakage in power-down
xfoot_p sp_ft en vss vss sg13_lv_nmos w=40u l=0.13u ng=20
xfoot_n sn_ft en vss vss sg13_lv_nmos w=40u l=0.13u ng=20

* 1 pF into about 80 fF of gate and wire passes 93% of the swing
xcout_p sp outp cap_cmim w=25.8u l=25.8u
xcout_n sn outn cap_cmim w=25.8u l=25.8u
.ends wq_buffer
