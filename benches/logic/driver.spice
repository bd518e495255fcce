* Both halves of the driver as the Verilog-A model, with the bench DAC, line filter and line
* The deck that includes this sets vdd, vddh and the osdi model card gisod_half_va

* SUPPLIES AND REFERENCE
* XREF is the gisod_xref equation, because the model has no transistors to bias
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvcm vcm 0 0.9
exref xref 0 vol='v(vddh)/12 + 5*v(vcm)/6'

* DAC AT THE COMMON MODE
xdacp vcm inp gisod_dac
xdacn vcm inn gisod_dac

* DRIVER
nxa vdd vddh 0 inn xref en rst swa gisod_half_va
nxb vdd vddh 0 inp xref en rst swb gisod_half_va

* LINE
xlcp swa loadp 0 gisod_lc
xlcn swb loadn 0 gisod_lc
rline loadp loadn 100
