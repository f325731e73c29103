.subckt elkora_bias vdda vss en en_b nbias

* pmos mirror
* long: matching and low dibl between the two branches
XMP1 ngate pgate vdda vdda sg13_hv_pmos w=1.5u l=4u ng=1
* as mp1
XMP2 pgate pgate vdda vdda sg13_hv_pmos w=1.5u l=4u ng=1

* nmos pair, k = 4
* wide: weak to moderate inversion at 100 na
XMN1 ngate ngate vss vss sg13_hv_nmos w=4u l=4u ng=1
* four units of mn1
XMN2A pgate ngate degen vss sg13_hv_nmos w=4u l=4u ng=1
XMN2B pgate ngate degen vss sg13_hv_nmos w=4u l=4u ng=1
XMN2C pgate ngate degen vss sg13_hv_nmos w=4u l=4u ng=1
XMN2D pgate ngate degen vss sg13_hv_nmos w=4u l=4u ng=1
* sets 100 na per branch
XR1 degen vss vss rppd w=0.5u l=54u b=15

* output sink, twice mn1
XMO1 nbias ngate vss vss sg13_hv_nmos w=4u l=4u ng=1
XMO2 nbias ngate vss vss sg13_hv_nmos w=4u l=4u ng=1

* power-down clamps
* small: only holds the gate lines
XMPD pgate en vdda vdda sg13_hv_pmos w=0.5u l=1u ng=1
* as mpd
XMND ngate en_b vss vss sg13_hv_nmos w=0.5u l=1u ng=1

* start-up
* as mp1: charges the start node once the loop runs
XMY started pgate vdda vdda sg13_hv_pmos w=1.5u l=4u ng=1
* clears the start node in power-down
XMYD started en_b vss vss sg13_hv_nmos w=0.5u l=1u ng=1
* long: limits the injected current
XMS inject started vdda vdda sg13_hv_pmos w=0.5u l=8u ng=1
* enable switch on the drain side, so the injector's channel charge stays off the start node at enable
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
