.subckt elkora_buffer vdda vss bias_en bias_en_b en en_b nbias inp vout

* bias line, live from the bias generator's enable
* long diode: unit of every buffer mirror, 200 nA from nbias
XMP0 nbias nbias vdda vdda sg13_hv_pmos w=1u l=4u
* long: keeps its off leakage out of the bias line
XMP7 nbias bias_en vdda vdda sg13_hv_pmos w=0.5u l=2u

* supply switch of the tail and the output source, closed by en
* wide and short: drops a few millivolts at 2.6 uA, so the tail keeps its headroom at 1.5 V
XMPS vbuf en_b vdda vdda sg13_hv_pmos w=4u l=0.5u

* tail and input pair
* one unit: 200 nA tail sets gm1 and, with the miller capacitor, the slew rate
XMP1 tail nbias vbuf vdda sg13_hv_pmos w=1u l=4u
* narrow and long: the offset falls with the area and the enable kick onto inp grows with it,
* so the area is the largest whose kick stays under 0.5 mV on the core's output
XMP2 first inp tail vdda sg13_hv_pmos w=1u l=2.75u
* same w and l as mp2: the threshold moves with l
XMP3 mirror vout tail vdda sg13_hv_pmos w=1u l=2.75u

* mirror load
* large area: flicker noise, weak inversion at 100 nA
XMN1 mirror mirror vss vss sg13_hv_nmos w=12u l=8u
* matched to the diode
XMN2 first mirror vss vss sg13_hv_nmos w=12u l=8u

* output stage
* wide: weak inversion at 2.4 uA with vds near 0.2 V, gate near the mirror's level
XMN3 vout first vss vss sg13_hv_nmos w=60u l=1u ng=6
* twelve units: 2.4 uA pull-up; with ten the miller slew was just over half of what the
* source gives 10 pF at tt and fast
XMP4 vout nbias vbuf vdda sg13_hv_pmos w=12u l=4u ng=12

* miller compensation
* about 30 kOhm, above 1/gm of the output stage: puts the zero in the left half plane
XR1 first comp vss rppd w=0.5u l=58u
* about 2 pF: the miller slew (0.1 V/us) stays under half of what the 2.4 uA source gives
* 10 pF (0.24 V/us), so mn3 keeps conducting while the output rises
XC1 comp vout cap_cmim w=37u l=37u

* precharge of first and comp while the bias runs and en is low
* twelve units, as mp4: charges the 2 pF miller capacitor within a microsecond
XMPP prech nbias vpre vdda sg13_hv_pmos w=12u l=4u ng=12
* cuts the precharge current once en rises
XMPQ vpre en vdda vdda sg13_hv_pmos w=4u l=0.5u
* copy of mn3 with 10 % less width: at mp4's current first sits about 3 mV above mn3's level,
* so mn3 out-sinks the source when en releases the output
XMND prech prech vss vss sg13_hv_nmos w=54u l=1u ng=6
* wide: passes 0.6 V with its gate at 1.5 V at ss and 0 C
XMNS prech en_b first vss sg13_hv_nmos w=2u l=0.5u

* power-down clamps
* minimum-size clamps: they only hold nodes
XMN4 tail en_b vss vss sg13_hv_nmos w=0.5u l=1u
* holds first only while the bias is off, so the precharge can lift it
XMN5 first bias_en_b vss vss sg13_hv_nmos w=0.5u l=1u
* wide: holds vout within about 1 mV of vss while the precharge lifts the miller capacitor
XMN6 vout en_b vss vss sg13_hv_nmos w=20u l=0.5u ng=4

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
* wire estimate
C7 vbuf vss 3f
* wire estimate
C8 vpre vss 3f
* wire estimate
C9 prech vss 3f

.ends elkora_buffer
