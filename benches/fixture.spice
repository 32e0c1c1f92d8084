* bench fixture around the whole modulator; the bench drives pa_source and codeN_source
.param trim=8
.param trim0={trim-2*floor(trim/2)} trim1={floor(trim/2)-2*floor(trim/4)}
.param trim2={floor(trim/4)-2*floor(trim/8)} trim3={floor(trim/8)}

vsupply vdd_bench 0 {vdd}
vsupply_meter vdd_bench vdd 0

* 48 MHz, first rising edge at 10.4 ns
vclock clock_source 0 pulse(0 {vdd} 10.4167n 200p 200p 10.2167n 20.8333n)
rclock clock_source clk 50

* reset ends between the first rising and falling edges, so the first falling edge latches the code
vreset reset_source 0 pwl(0 0 15n 0 15.2n {vdd})
rreset reset_source resetn 1k

iref_source vdd_bench iref 5u
riref_shunt vdd_bench iref 10meg

rpgnd pgnd pgnd_return 50m
lpgnd pgnd_return 0 1n

rpa pa_source pa_feed 0.5
lpa pa_feed iout 1n
cpa iout 0 20p

vtrim0 trim0_source 0 {vdd*trim0}
vtrim1 trim1_source 0 {vdd*trim1}
vtrim2 trim2_source 0 {vdd*trim2}
vtrim3 trim3_source 0 {vdd*trim3}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k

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
+ trim0 trim1 trim2 trim3 iref iout shodac
