.subckt elkora_buffer vdda vss en en_b nbias inp vout

* bias line
* long diode: unit of every buffer mirror, 200 nA from nbias
XMP0 nbias nbias vdda vdda sg13_hv_pmos w=1u l=4u
* long: keeps its off leakage out of the bias line
XMP7 nbias en vdda vdda sg13_hv_pmos w=0.5u l=2u

* tail and input pair
* one unit: 200 nA tail sets gm1 and the slew rate
XMP1 tail nbias vdda vdda sg13_hv_pmos w=1u l=4u
* small: its gate charge lands on vref at enable, l = 2u trades that against flicker noise
XMP2 first inp tail vdda sg13_hv_pmos w=1u l=2u
* same w and l as mp2: the threshold moves with l
XMP3 mirror vout tail vdda sg13_hv_pmos w=1u l=2u

* mirror load
* large area: flicker noise, weak inversion at 100 nA
XMN1 mirror mirror vss vss sg13_hv_nmos w=12u l=8u
* matched to the diode
XMN2 first mirror vss vss sg13_hv_nmos w=12u l=8u

* output stage
* wide: weak inversion at 2 uA with vds near 0.2 V, gate near the mirror's level
XMN3 vout first vss vss sg13_hv_nmos w=60u l=1u ng=6
* ten units: 2 uA pull-up
XMP4 vout nbias vdda vdda sg13_hv_pmos w=10u l=4u ng=10

* miller compensation
* about 30 kOhm, above 1/gm of the output stage: puts the zero in the left half plane
XR1 first comp vss rppd w=0.5u l=58u
* about 1 pF: sets the unity-gain frequency with gm1
XC1 comp vout cap_cmim w=26u l=26u

* power-down clamps
* minimum-size clamps: they only hold nodes
XMN4 tail en_b vss vss sg13_hv_nmos w=0.5u l=1u
XMN5 first en_b vss vss sg13_hv_nmos w=0.5u l=1u
* wide enough to discharge the 10 pF load within a microsecond
XMN6 vout en_b vss vss sg13_hv_nmos w=2u l=0.5u

* wire estimate
C1 nbias vss 3f
* wire estimate
C2 tail vss 2f
* wire estimate
C3 first vss 3f
* wire estimate
C4 mirror vss 2f
* wire estimate
C5 comp vss 2f
* wire estimate
C6 vout vss 5f

.ends elkora_buffer
