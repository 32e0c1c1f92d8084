* pins of the whole modulator; the including deck drives vdd_bench, clk, resetn, pa_source and codeN_source
.param trim=8
.param trim0={trim-2*floor(trim/2)} trim1={floor(trim/2)-2*floor(trim/4)}
.param trim2={floor(trim/4)-2*floor(trim/8)} trim3={floor(trim/8)}
.param offset=16
.param offset0={offset-2*floor(offset/2)} offset1={floor(offset/2)-2*floor(offset/4)}
.param offset2={floor(offset/4)-2*floor(offset/8)} offset3={floor(offset/8)-2*floor(offset/16)}
.param offset4={floor(offset/16)}

iref_source vdd_bench iref 5u
riref_shunt vdd_bench iref 10meg

rpgnd pgnd pgnd_return 50m
lpgnd pgnd_return 0 1n

rpa pa_source pa_feed 0.5
lpa pa_feed iout 1n
cpa iout 0 20p

* current into the iout pin
viout iout iout_pin 0

* static pins follow the bench supply
etrim0 trim0_source 0 vdd_bench 0 {trim0}
etrim1 trim1_source 0 vdd_bench 0 {trim1}
etrim2 trim2_source 0 vdd_bench 0 {trim2}
etrim3 trim3_source 0 vdd_bench 0 {trim3}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k

eoffset0 offset0_source 0 vdd_bench 0 {offset0}
eoffset1 offset1_source 0 vdd_bench 0 {offset1}
eoffset2 offset2_source 0 vdd_bench 0 {offset2}
eoffset3 offset3_source 0 vdd_bench 0 {offset3}
eoffset4 offset4_source 0 vdd_bench 0 {offset4}
roffset0 offset0_source offset0 1k
roffset1 offset1_source offset1 1k
roffset2 offset2_source offset2 1k
roffset3 offset3_source offset3 1k
roffset4 offset4_source offset4 1k

rcode0 code0_source code0 1k
rcode1 code1_source code1 1k
rcode2 code2_source code2 1k
rcode3 code3_source code3 1k
rcode4 code4_source code4 1k
rcode5 code5_source code5 1k
rcode6 code6_source code6 1k
rcode7 code7_source code7 1k
rcode8 code8_source code8 1k
rcode9 code9_source code9 1k

xdut vdd 0 pgnd clk resetn code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ trim0 trim1 trim2 trim3 offset0 offset1 offset2 offset3 offset4 iref iout_pin shodac
