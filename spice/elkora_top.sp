.include elkora_core.sp
.include elkora_bias.sp
.include elkora_buffer.sp
.include elkora_levelshift.sp
.include ../build/elkora_seq.sp

.subckt elkora_top vdda vddd vss vout trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+ clk rst_n enable wake_cycles5 wake_cycles4 wake_cycles3 wake_cycles2 wake_cycles1 wake_cycles0 ready

Xcore vdda vss vref trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 elkora_core

* port order of the netlist that make writes: signals, then vddd and vss
Xseq clk rst_n enable wake_cycles0 wake_cycles1 wake_cycles2 wake_cycles3 wake_cycles4 wake_cycles5
+ en_bias_d en_buf_d ready vddd vss elkora_seq

Xshift_bias vddd vdda vss en_bias_d en_bias en_bias_b elkora_levelshift
Xshift_buf vddd vdda vss en_buf_d en_buf en_buf_b elkora_levelshift

Xbias vdda vss en_bias en_bias_b nbias elkora_bias
Xbuf vdda vss en_bias en_bias_b en_buf en_buf_b nbias vref vout elkora_buffer

* wire estimates
CWREF vref vss 10f
CWBIAS nbias vss 10f
CWEN1 en_bias vss 5f
CWEN2 en_buf vss 5f
CWLOGIC1 en_bias_d vss 5f
CWLOGIC2 en_buf_d vss 5f
.ends elkora_top
