model_slew: buffer enabled with the bias running, for the model's slew rate
.include header.spice
.include cells.spice
.param cload=5p

Vdda vdda 0 {vdd}

* bias on throughout
Vbias_en bias_en_drive 0 {vdd}
Rbias_en bias_en_drive bias_en 1k
Rbias_enb bias_en_b 0 1k
Xbias vdda 0 bias_en bias_en_b nbias elkora_bias

* buffer enable through the level shifter's output impedance, rising at 2 us
Ven en_drive 0 pwl(0 0 2u 0 2.01u {vdd})
Venb en_b_drive 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
Ren en_drive en 1k
Renb en_b_drive en_b 1k

* core output: 2.5 pF on a gigaohm node
Vcore core 0 0.2
Rcore core inp 1g
Ccore inp 0 2.5p

Xbuf vdda 0 bias_en bias_en_b en en_b nbias inp vout elkora_buffer
Cload vout 0 {cload}

.nodeset v(xbias.ngate)=0.6
.option itl1=1000

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15
save v(inp) v(vout)
tran 5n 22u 0 5n
wrdata buffer_enable v(vout) v(inp)
.endc
.end
