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
* as mp1: pulls the start node up once the loop runs
XMY started pgate vdda vdda sg13_hv_pmos w=1.5u l=4u ng=1
* long and weak. The start node must fall only after mse has opened, or the injector fires at every disable.
XMYD started en_b vss vss sg13_hv_nmos w=0.3u l=10u ng=1
* long: limits the injected current at 3.3 v
XMS inject started vdda vdda sg13_hv_pmos w=0.5u l=8u ng=1
* small switch. It sits on the drain side so that the injector's channel charge stays off the start node at enable.
XMSE ngate en_b inject vdda sg13_hv_pmos w=0.5u l=1u ng=1

* wire estimate
Cpgate pgate vss 3f
* wire estimate
Cngate ngate vss 3f
* wire estimate
Cdegen degen vss 2f
* wire estimate
Cstarted started vss 1f
.ends
