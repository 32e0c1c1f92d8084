* whole modulator; the bench includes one view of the sequencer subcircuit
.subckt shodac VDD VSS PGND CLK RESETN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9
+ TRIM0 TRIM1 TRIM2 TRIM3 OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4 IREF IOUT
xbias VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 OFFSET0 OFFSET1 OFFSET2 OFFSET3 OFFSET4 vrefraw vcm fb sense ibref ibint ibvtoi vref bias
xrefbuf VDD VSS vrefraw vref vref ibref refbuf
xcore VDD VSS CLK bit share xfer rst vref vcm vint vint sum vout ibint core
xvtoi VDD VSS vout fb sense IOUT PGND ibvtoi vtoi
xsequencer VDD VSS CLK RESETN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9
+ bit share xfer rst sequencer

* estimated wiring between the blocks
cwire_vref vref VSS 60f
cwire_vcm vcm VSS 25f
cwire_vout vout VSS 25f
cwire_sense sense VSS 15f
cwire_fb fb VSS 10f
cwire_enable0 bit VSS 10f
cwire_enable1 share VSS 10f
cwire_enable2 xfer VSS 10f
cwire_enable3 rst VSS 10f
.ends shodac
