.subckt elkora_core vdda vss vref trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 wells=1

* pre-regulator
* twice m8, same finger: tracks m8 at every corner
XM3 vcas3 vdda vdda vdda sg13_hv_pmos w=360u l=0.45u ng=2400
* self-cascode: holds m3 at a few vt, line sensitivity
XM3C vreg vdda vcas3 vcas3 sg13_hv_pmos w=360u l=0.45u ng=2400
* long diode: about 0.4 V at the stack current
XMD1 vd1 vd1 vreg vreg sg13_hv_pmos w=2u l=10u ng=1
* two diodes: vreg under 1.2 V hot, above vref + vsd7 + vsd8 cold
XMD2 vss vss vd1 vd1 sg13_hv_pmos w=2u l=10u ng=1

* line regulator and self-biased stage
* narrow short fingers: low threshold, sets the core current
XM8 vcas8 vreg vreg vreg sg13_hv_pmos w=180u l=0.45u ng=1200
* self-cascode: m8 current free of vreg and node a
XM8C nodea vreg vcas8 vcas8 sg13_hv_pmos w=180u l=0.45u ng=1200
* k = 8 against m7
XM6 gate gate nodea nodea sg13_hv_pmos w=4u l=4u ng=1
* eight fingers of m6
XM7 vref gate nodea nodea sg13_hv_pmos w=32u l=4u ng=8
* sets vsd7 above 4 vt
XM4 vss vref gate gate sg13_hv_pmos w=4u l=2u ng=1

* output stack, two threshold steps
* wide 2 um fingers: high threshold, zero slope near 190 mV
XM5A vbot vbot vref vref sg13_hv_pmos w=1000u l=2u ng=100
* 13 lsb: trim step about 40 ppm/C at code 0
XM5B vss vss vbot vbot sg13_hv_pmos w=400u l=2u ng=40

* trim units, same finger as m5b, wells on vbot; lsb of three fingers, each next unit twice the
* one before: binary weights, 93 fingers in all
XMT0 vss trim_n0 vbot vbot sg13_hv_pmos w=30u l=2u ng=3
XMT1 vss trim_n1 vbot vbot sg13_hv_pmos w=60u l=2u ng=6
XMT2 vss trim_n2 vbot vbot sg13_hv_pmos w=120u l=2u ng=12
XMT3 vss trim_n3 vbot vbot sg13_hv_pmos w=240u l=2u ng=24
XMT4 vss trim_n4 vbot vbot sg13_hv_pmos w=480u l=2u ng=48

* output capacitor
* 2.4 pF: start-up against enable kick
XCREF vref vss cap_cmim w=40u l=40u

* n-well to substrate diodes, each w x l the estimated outline of its well
* the kit models this junction only as the outer diode of its isolation box; isosub on the
* well shorts the inner one
XDW3 vdda vdda vss isolbox w=40u l=20u mf={wells}
XDW3C vcas3 vcas3 vss isolbox w=40u l=20u mf={wells}
XDWD1 vreg vreg vss isolbox w=4u l=12u mf={wells}
XDWD2 vd1 vd1 vss isolbox w=4u l=12u mf={wells}
XDW8 vreg vreg vss isolbox w=40u l=12u mf={wells}
XDW8C vcas8 vcas8 vss isolbox w=40u l=12u mf={wells}
XDWA nodea nodea vss isolbox w=12u l=12u mf={wells}
XDW4 gate gate vss isolbox w=3u l=6u mf={wells}
XDW5A vref vref vss isolbox w=30u l=30u mf={wells}
XDW5B vbot vbot vss isolbox w=42u l=42u mf={wells}

* wire estimates
CWREG vreg vss 5f
CWA nodea vss 5f
CWG gate vss 2f
CWB vbot vss 10f
.ends elkora_core
