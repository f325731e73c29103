* elkora_core: all-pMOS picowatt reference
.subckt elkora_core vdda vss vref trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 wells=1

* pre-regulator
XM3 vcas3 vdda vdda vdda sg13_hv_pmos w=360u l=0.45u ng=2400 * twice m8, same finger: tracks m8 at every corner
XM3C vreg vdda vcas3 vcas3 sg13_hv_pmos w=360u l=0.45u ng=2400 * self-cascode: holds m3 at a few vt, line sensitivity
XMD1 vd1 vd1 vreg vreg sg13_hv_pmos w=2u l=10u ng=1 * long diode: about 0.4 V at the stack current
XMD2 vss vss vd1 vd1 sg13_hv_pmos w=2u l=10u ng=1 * two diodes: vreg under 1.2 V hot, above vref + vsd7 + vsd8 cold

* line regulator and self-biased stage
XM8 vcas8 vreg vreg vreg sg13_hv_pmos w=180u l=0.45u ng=1200 * narrow short fingers: low threshold, sets the core current
XM8C nodea vreg vcas8 vcas8 sg13_hv_pmos w=180u l=0.45u ng=1200 * self-cascode: m8 current free of vreg and node a
XM6 gate gate nodea nodea sg13_hv_pmos w=4u l=4u ng=1 * k = 8 against m7
XM7 vref gate nodea nodea sg13_hv_pmos w=32u l=4u ng=8 * eight fingers of m6
XM4 vss vref gate gate sg13_hv_pmos w=4u l=2u ng=1 * sets vsd7 above 4 vt

* output stack, two threshold steps
XM5A vbot vbot vref vref sg13_hv_pmos w=1000u l=2u ng=100 * wide 2 um fingers: high threshold, zero slope near 190 mV
XM5B vss vss vbot vbot sg13_hv_pmos w=300u l=2u ng=30 * 15 lsb: trim step about 40 ppm/C at code 0

* trim units, same finger as m5b, wells on vbot
XMT0 vss trim_n0 vbot vbot sg13_hv_pmos w=20u l=2u ng=2
XMT1 vss trim_n1 vbot vbot sg13_hv_pmos w=40u l=2u ng=4
XMT2 vss trim_n2 vbot vbot sg13_hv_pmos w=80u l=2u ng=8
XMT3 vss trim_n3 vbot vbot sg13_hv_pmos w=160u l=2u ng=16
XMT4 vss trim_n4 vbot vbot sg13_hv_pmos w=320u l=2u ng=32

* output capacitor
XCREF vref vss cap_cmim w=40u l=40u * 2.4 pF: start-up against enable kick

* n-well to substrate diodes
XDW3 vdda vss ddnwpsub w=40u l=20u mf={wells}
XDW3C vcas3 vss ddnwpsub w=40u l=20u mf={wells}
XDWD1 vreg vss ddnwpsub w=4u l=12u mf={wells}
XDWD2 vd1 vss ddnwpsub w=4u l=12u mf={wells}
XDW8 vreg vss ddnwpsub w=40u l=12u mf={wells}
XDW8C vcas8 vss ddnwpsub w=40u l=12u mf={wells}
XDWA nodea vss ddnwpsub w=12u l=12u mf={wells}
XDW4 gate vss ddnwpsub w=3u l=6u mf={wells}
XDW5A vref vss ddnwpsub w=30u l=30u mf={wells}
XDW5B vbot vss ddnwpsub w=42u l=42u mf={wells}

* wire estimates
CWREG vreg vss 5f
CWA nodea vss 5f
CWG gate vss 2f
CWB vbot vss 10f
.ends elkora_core
