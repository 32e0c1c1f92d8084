.include dac.spice
.include integrator.spice

.subckt core VDD VSS CLK BIT SHARE XFER RST VREF VCM VINT VINTFB SUM IB
xdac VDD VSS CLK BIT SHARE XFER RST VREF VINTFB SUM transfer reset dac
xint VDD VSS VCM VINT VINTFB SUM IB transfer reset integrator
.ends core
