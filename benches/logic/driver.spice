* Both halves of the driver as the Verilog-A model, with the bench DAC, line filter and line
* The deck that includes this sets vdd, vddh and the osdi model card gisod_half_va, and drives EN,
* RST and BIAS_EN

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvcm vcm 0 0.9

* BENCH CURRENTS
* The microcontroller's reference switches 10 uA into each IREF with BIAS_EN, from an output
* resistance of 5 Mohm and 2 pF of pin and wiring
bbiasa vdd irefa i='10u*min(max(v(bias_en)/{vdd}, 0), 1)'
rsourcea irefa 0 5meg
csourcea irefa 0 2p
bbiasb vdd irefb i='10u*min(max(v(bias_en)/{vdd}, 0), 1)'
rsourceb irefb 0 5meg
csourceb irefb 0 2p

* REFERENCE
* XREF is the gisod_xref equation behind the divider's 16.2 kohm and MIM. The divider runs from
* half A's bench current, with the model's threshold; without it the top of the string is open
* and XREF falls to 10/11 of VCM.
bxref xref_open 0 v='10/11*v(vcm)
+ + 0.5*(1 + tanh((v(irefa) - 0.566)/0.02))*(v(vddh)/12 + 5*v(vcm)/6 - 10/11*v(vcm))'
rxref xref_open xref 16.2k
cxref xref 0 9.8p

* DAC AT THE COMMON MODE
xdacp vcm inp gisod_dac
xdacn vcm inn gisod_dac

* DRIVER
nxa vdd vddh 0 inn xref irefa en rst swa gisod_half_va
nxb vdd vddh 0 inp xref irefb en rst swb gisod_half_va

* LINE
xlcp swa loadp 0 gisod_lc
xlcn swb loadn 0 gisod_lc
rline loadp loadn 100
