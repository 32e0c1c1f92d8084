* bench fixture around the whole modulator; the bench drives pa_source and codeN_source
vsupply vdd_bench 0 {vdd}
vsupply_meter vdd_bench vdd 0

* 48 MHz, first rising edge at 10.4 ns
vclock clock_source 0 pulse(0 {vdd} 10.4167n 200p 200p 10.2167n 20.8333n)
rclock clock_source clk 50

* reset ends between the first rising and falling edges, so the first falling edge latches the code
vreset reset_source 0 pwl(0 0 15n 0 15.2n {vdd})
rreset reset_source resetn 1k

.include fixture_pins.spice
