.include dac.spice
.include integrator.spice
.include hold.spice

.subckt core VDD VSS CLK BIT SHARE XFER RST VREF VCM VINT VINTFB SUM VOUT IB
xdac VDD VSS CLK BIT SHARE XFER RST VREF VINTFB SUM transfer reset share_q phi2 phi2b dac
xint VDD VSS VCM VINT VINTFB SUM IB transfer reset integrator
xhold VDD VSS VINT VOUT share_q phi2 phi2b hold
.ends core
