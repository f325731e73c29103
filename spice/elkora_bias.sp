.subckt elkora_bias vdda vss en en_b nbias

* pmos mirror
* long: matching, and low dibl with unequal drain voltages
XMP1 ngate pgate vdda vdda sg13_hv_pmos w=1.5u l=4u ng=1
* as mp1
XMP2 pgate pgate vdda vdda sg13_hv_pmos w=1.5u l=4u ng=1

* nmos pair, k = 4
* w/l of 1: moderate inversion at 100 na, long for low dibl
XMN1 ngate ngate vss vss sg13_hv_nmos w=4u l=4u ng=1
* four units of mn1
XMN2A pgate ngate degen vss sg13_hv_nmos w=4u l=4u ng=1
* as mn2a
XMN2B pgate ngate degen vss sg13_hv_nmos w=4u l=4u ng=1
* as mn2a
XMN2C pgate ngate degen vss sg13_hv_nmos w=4u l=4u ng=1
* as mn2a
XMN2D pgate ngate degen vss sg13_hv_nmos w=4u l=4u ng=1
* about 450 kohm in 16 legs: 100 na per branch
XR1 degen vss vss rppd w=0.5u l=54u b=15

* output sink
* unit of mn1: 100 na each into the buffer's diode
XMO1 nbias ngate vss vss sg13_hv_nmos w=4u l=4u ng=1
* as mo1
XMO2 nbias ngate vss vss sg13_hv_nmos w=4u l=4u ng=1

* power-down clamps
* small: only holds the gate lines
XMPD pgate en vdda vdda sg13_hv_pmos w=0.5u l=1u ng=1
* as mpd
XMND ngate en_b vss vss sg13_hv_nmos w=0.5u l=1u ng=1

* start-up
* idle compares my, a copy of the mn2 side, with myn, a copy of mn1. Near zero current degen
* sits at vss and the mn2 side carries four times mn1, so my wins by two and idle rises. At the
* working point both sides carry the same current, so myn wins by two and holds idle low.
* 1/24 of mp2: about 4 nA once running
XMY idle pgate vdda vdda sg13_hv_pmos w=0.75u l=48u ng=1
* 1/12 of mn1: twice my once running
XMYN idle ngate vss vss sg13_hv_nmos w=1u l=12u ng=1
* long and weak: at disable idle must rise only after mse has opened, or the injector fires
XMYC idle en vdda vdda sg13_hv_pmos w=0.3u l=10u ng=1
* short: enough injection at ss, 0 C and 1.5 V, where a ramp leaves idle below vdda
XMS pgate idle inject vss sg13_hv_nmos w=0.5u l=0.5u ng=1
* wide enough not to limit ms. idle waits at vdda in power-down, so this switch starts the
* injection with the enable edge.
XMSE inject en ngate vss sg13_hv_nmos w=1u l=1u ng=1
* about 24 fF, several times the rest of idle. It keeps idle near vdda when vdda ramps with
* enable high, because the dead loop gives my too little current to lift idle in time.
XCY vdda idle cap_cmim w=4u l=4u

* wire estimate
Cpgate pgate vss 3f
* wire estimate
Cngate ngate vss 3f
* wire estimate
Cdegen degen vss 2f
* wire estimate
Cidle idle vss 1f
.ends
