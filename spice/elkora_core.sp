.subckt elkora_core vdda vss vref trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 wells=1

* start-up sum at ss, 0 C, 1.5 V: C (dV + 3.2 VT) over the node's own feed, i8 2.47 pA, i7 2.20 pA,
* i3 - i8 2.50 pA; capacitance of this netlist, with the extracted core's in brackets
*   vreg    4.28 pF (7.79), lifted to its final value on the ramp by ckick: 0.13 s (0.23 s)
*   vcas8   0.57 pF (1.82), rides up with vreg: 0.02 s (0.06 s)
*   nodea   0.44 pF (0.66) to 0.36 V on i8: 0.08 s (0.12 s)
*   vref    code 0: 1.66 pF (1.97) to 0.18 V on i7: 0.20 s (0.23 s); code 31: lifted by ckr: 0.05 s (0.06 s)
*   vbot    code 0: 4.97 pF (5.44), lifted by the off units' gates: 0.17 s (0.19 s);
*           code 31: 3.68 pF (4.15) to 0.07 V on i7: 0.24 s (0.28 s)
*   sum 0.60 s at code 0 and 0.52 s at code 31 (0.83 s and 0.75 s extracted); vref and vbot charge
*   together from i7, and the core_startup bench gives 0.45 s at slow on this netlist and 0.84 s extracted

* pre-regulator
* m8's finger, twice the fingers: i3 tracks i8 at every corner and half of it feeds the diodes
XM3 vreg vdda vdda vdda sg13_hv_pmos w=2800u l=1u ng=16000
* long diodes: vreg 0.95 V cold, 1.24 V hot at ff and 1.5 V, which leaves m3 about 9 vt
XMD1 vd1 vd1 vreg vreg sg13_hv_pmos w=1u l=20u ng=1
* as md1
XMD2 vss vss vd1 vd1 sg13_hv_pmos w=1u l=20u ng=1
* lifts vreg to its final value on the supply ramp against the m8 well, which i3 - i8 would take a second to charge
XCKICK vdda vreg cap_cmim w=30u l=30u

* line regulator and self-biased stage
* 8000 narrow fingers at vsg = 0: low threshold, i8 of 2.46 pA at ss, 0 C
XM8 vcas8 vreg vreg vreg sg13_hv_pmos w=1400u l=1u ng=8000
* cascode from vref: wide, so vsg8c exceeds vsd7 and m8 drain sits above node a
XM8C nodea vref vcas8 vcas8 sg13_hv_pmos w=4u l=1u ng=1
* m8's finger: vsg6 = n vt ln(i6 / i6,0) with i6 = i8 / 9, about 70 mV at every corner
XM6 gate gate nodea nodea sg13_hv_pmos w=17.5u l=1u ng=100
* k = 8
XM7 vref gate nodea nodea sg13_hv_pmos w=140u l=1u ng=800
* as m6: vsd7 = vsg6 + vsg4, about 6 vt
XM4 vss vref gate gate sg13_hv_pmos w=17.5u l=1u ng=100

* output stack, two threshold steps of about 100 mV
* wide 10 by 1 um fingers: high threshold
XM5A vbot vbot vref vref sg13_hv_pmos w=840u l=1u ng=84
* 86 fingers: the best codes of the fast and slow corners a few codes in from each end
XM5B vss vss vbot vbot sg13_hv_pmos w=860u l=1u ng=86

* trim units, m5b's finger, wells on vbot, binary weights from two fingers
* The codes span 86 to 148 fingers, which holds the best code of every corner with a few codes
* to spare. The off units' gate oxide sits on vbot and sets its start-up time, so the span is
* no wider than that.
XMT0 vss trim_n0 vbot vbot sg13_hv_pmos w=20u l=1u ng=2
XMT1 vss trim_n1 vbot vbot sg13_hv_pmos w=40u l=1u ng=4
XMT2 vss trim_n2 vbot vbot sg13_hv_pmos w=80u l=1u ng=8
XMT3 vss trim_n3 vbot vbot sg13_hv_pmos w=160u l=1u ng=16
XMT4 vss trim_n4 vbot vbot sg13_hv_pmos w=320u l=1u ng=32

* gidl companions: gate with its unit, source and drain on vbot, well on vreg
* An off unit leaks from vbot to ground by gate-induced drain leakage, in proportion to vbot and
* steeply with vdda. Its companion leaks into vbot in proportion to vreg - vbot. At 6.5 % of the
* unit's width the two cancel within 0.15 %/V at every code from 1.5 to 3.3 V.
XMQ0 vbot trim_n0 vbot vreg sg13_hv_pmos w=1.3u l=0.5u ng=1
XMQ1 vbot trim_n1 vbot vreg sg13_hv_pmos w=2.6u l=0.5u ng=1
XMQ2 vbot trim_n2 vbot vreg sg13_hv_pmos w=5.2u l=0.5u ng=2
XMQ3 vbot trim_n3 vbot vreg sg13_hv_pmos w=10.4u l=0.5u ng=4
XMQ4 vbot trim_n4 vbot vreg sg13_hv_pmos w=20.8u l=0.5u ng=8

* well leakage replica
* A dummy well on node leak draws what the output wells draw, and mld mirrors it into vbot and
* vref. Long channels keep the mirror's own zero-vsg current far below the leakage it copies.
XMLD leak leak vreg vreg sg13_hv_pmos w=2u l=20u ng=2
* twice mld: the vbot well is a little larger than the dummy, and vbot feeds m5b alone
XMLB vbot leak vreg vreg sg13_hv_pmos w=4u l=20u ng=4
* 2.5 times mld: leakage at vref starves m5b as well, and node a's well draws from i7's source
XMLR vref leak vreg vreg sg13_hv_pmos w=5u l=20u ng=5
* lifts leak above vreg on the supply ramp, so the mirror starts off; leak only falls as the dummy well leaks
XCKL vdda leak cap_cmim w=21u l=21u

* start-up kick
* lifts vref on the ramp at code 31, where no off unit's gate does it; 0.12 pF against 1.5 pF on vref
XCKR vdda vref cap_cmim w=9u l=9u

* n-well to substrate diodes of the drawn wells, w x l giving each well's area and perimeter
* the kit models this junction only as the outer diode of its isolation box; isosub on the
* well shorts the inner one
XDW3 vdda vdda vss isolbox w=361.84u l=84.74u mf={wells}
XDW8 vreg vreg vss isolbox w=361.84u l=43.14u mf={wells}
XDWR vreg vreg vss isolbox w=144.5u l=3.04u mf={wells}
XDWB vreg vreg vss isolbox w=83.36u l=3.04u mf={wells}
XDWD1 vreg vreg vss isolbox w=22.22u l=3.04u mf={wells}
XDWQ vreg vreg vss isolbox w=15.04u l=4.64u mf={wells}
XDWQ0 vreg vreg vss isolbox w=3.34u l=2.72u mf={wells}
XDWD2 vd1 vd1 vss isolbox w=22.22u l=3.04u mf={wells}
XDW8C vcas8 vcas8 vss isolbox w=6.04u l=3.22u mf={wells}
XDWA nodea nodea vss isolbox w=217.84u l=9.34u mf={wells}
XDW4 gate gate vss isolbox w=73.84u l=4.14u mf={wells}
XDW5A vref vref vss isolbox w=123.28u l=12.04u mf={wells}
XDW5B vbot vbot vss isolbox w=211.6u l=12.04u mf={wells}
* the replica's dummy well
XDLK leak leak vss isolbox w=52u l=40u mf={wells}
.ends elkora_core
