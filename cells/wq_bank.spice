* Wader-Quad tank capacitor bank: fixed MIM and a 3-bit binary switched MIM bank, one a tank

* One bank unit across the tank. With the switch on, both plates sit at vss through the
* bias resistors; with it off they sit at the vddd high of code_b, so the switch is off
* by a full supply and its junctions are reverse biased.
.subckt wq_bank_unit p n code code_b vss
xc_p p x cap_cmim w=8u l=8u
xc_n n y cap_cmim w=8u l=8u
* about 47 ohm on, so the unit (49 fF across the tank) has a Q near 28 at typical
xsw x code y vss sg13_lv_nmos w=14u l=0.13u ng=7
xr_x x code_b vss rppd w=0.5u l=38u
xr_y y code_b vss rppd w=0.5u l=38u
.ends wq_bank_unit

.subckt wq_bank p n code0 code1 code2 code0_b code1_b code2_b vss
* Fixed part, across the tank so it needs a quarter of the area to ground. It is
* 56 fF short of the 26.4 um that set the band, which the drawn banks, buffers and
* monitor now add to each tank in wiring.
xfix p n cap_cmim w=25.68u l=25.68u

* code 0, one unit
xb0 p n code0 code0_b vss wq_bank_unit

* code 1, two units
xb1a p n code1 code1_b vss wq_bank_unit
xb1b p n code1 code1_b vss wq_bank_unit

* code 2, four units
xb2a p n code2 code2_b vss wq_bank_unit
xb2b p n code2 code2_b vss wq_bank_unit
xb2c p n code2 code2_b vss wq_bank_unit
xb2d p n code2 code2_b vss wq_bank_unit
.ends wq_bank
