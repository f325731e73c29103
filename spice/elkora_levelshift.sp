.subckt elkora_levelshift vddd vdda vss in out out_b

* input inverter on vddd
* twice the nmos width: rough balance at 1.08 v
XMPI inb in vddd vddd sg13_hv_pmos w=0.6u l=0.4u ng=1
* minimum: drives one pull-down gate
XMNI inb in vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* latch
* beats mp1 about 4x at ss, 0 c, 1.08 v
XMN1 x in vss vss sg13_hv_nmos w=1u l=0.45u ng=1
* as mn1
XMN2 y inb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
* long: weak against mn1
XMP1 x y vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1
* longer than mp1: latch powers up with x high
XMP2 y x vdda vdda sg13_hv_pmos w=0.3u l=4u ng=1
* holds y low once x is high: without vddd both input pull-downs are off and y would float
* to mid-rail, where the out_b inverter draws tens of microamperes
XMN3 y x vss vss sg13_hv_nmos w=0.3u l=1u ng=1
* pull-up on x, gate on vddd: without vddd it is fully on and pulls x high, so disabled is the
* only state left, and with vddd present it is the weakest at the top of vdda. While enabled it
* draws 0.05 uA at tt, 3.3 V (0.07 uA at ff, 0 C) and nothing from 1.8 V down; disabled, none.
* 200 um long: mn1 still flips x in 5.4 ns at ss, 0 c, 3.3 v against 1.08 v
XMPW x vddd vdda vdda sg13_hv_pmos w=0.3u l=200u ng=1

* output inverters on vdda
* drives about 20 ff
XMPO1 out x vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1
* minimum
XMNO1 out x vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
* as mpo1
XMPO2 out_b y vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1
* as mno1
XMNO2 out_b y vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* wire estimate
Cinb inb vss 1f
* wire estimate
Cx x vss 1f
* wire estimate
Cy y vss 1f
.ends
