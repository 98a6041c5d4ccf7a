* Passive-mixer LO gate, the load on each LO output
.subckt wq_mixer_load lo vss
* gate bias 0.75 V through 10 kohm of rppd
xrbias lo gbias vss rppd w=0.5u l=19u
vgbias gbias vss 0.75
* two switches, channels at 0.3 V
xsw1 ch1 lo ch1 vss sg13_lv_nmos w=16u l=0.13u ng=8
xsw2 ch2 lo ch2 vss sg13_lv_nmos w=16u l=0.13u ng=8
vch1 ch1 vss 0.3
vch2 ch2 vss 0.3
cwire lo vss 20f
.ends wq_mixer_load
