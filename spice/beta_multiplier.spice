.subckt beta_multiplier EN IREF IBSQ BGOOD VDD VSS

* reference pair
* 1.25 ua, the core transconductor's current per square at four times its length
xmref vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* k = 4, four separate copies of the reference device
xmdeg1 vbp vbn src VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdeg2 vbp vbn src VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdeg3 vbp vbn src VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdeg4 vbp vbn src VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 49 kohm, sets 1.25 ua at tt
xrdeg src VSS VSS sky130_fd_pr__res_high_po w=1 l=150

* pmos mirror
* lvt keeps vsg under 0.85 v at ss_cold, l = 8 for output resistance
xmpdiode vbp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpref vbn vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* iref, four units, 5 ua at tt as the core's regulator expects
xmpiref1 IREF vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpiref2 IREF vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpiref3 IREF vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpiref4 IREF vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ibsq, one unit, since the squarer's diodes only set gate voltages
xmpibsq1 IBSQ vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* enable
xmeninvp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmeninvn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoffp vbp EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffn vbn enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* the pull-up is a static level, not an edge detector, so a 1 ms ramp with en tied high still
* starts the loop. four l = 20 devices in series keep it under 250 na once the loop runs.
* only the top one is switched, so with en low the nodes between them sit at kick, which
* xmsuoff holds low, instead of floating between off devices.
xmsupull1 pull1 enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsupull2 pull2 VSS pull1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsupull3 pull3 VSS pull2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsupull4 kick VSS pull3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sinks about 10x the pull-up once vbn is up
xmsudet kick vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pushes current through both diodes while kick is high
xmsuinj vbp kick vbn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsuoff kick enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias good sense
* compared against a weak pull-up rather than a pull-down, so coupling from a fast supply
* ramp pushes senseb towards not ready
* quarter copy of the reference
xmsense senseb vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.07 to 0.25 ua, trips near a quarter of the reference
xmsensepull1 pull1b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsensepull2 pull2b VSS pull1b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsensepull3 pull3b VSS pull2b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsensepull4 senseb VSS pull3b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds senseb at the supply on a fast ramp, where the weak pull-up lags
xcsense senseb VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* schmitt trigger
xmstp1 stp senseb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmstp2 sto senseb stp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmstp3 stp sto VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmstn1 stn senseb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmstn2 sto senseb stn VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmstn3 stn sto VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* supply level
* the loop runs from about 0.9 v, where the qualifier's flops need not hold a reset yet, so bgood
* also waits for vdd to pass the vgs of xmsupdet plus the reference current's drop in xrsup. the
* vgs falls and the drop grows from slow and cold to fast and hot, and on a 1 ms ramp bgood rises
* at 1.05 v (ff_cold) to 1.24 v (ss_hot).
* 500 kohm, 0.6 v at 1.25 ua
xrsup VDD sup VSS sky130_fd_pr__res_high_po w=0.35 l=500
* one reference unit
xmsupsink sup vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsupdet supb sup VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a quarter of a mirror unit
xmsupload supb vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsupinvp supok supb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsupinvn supok supb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* and with en and the supply level
xmnandp1 nando sto VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnandp2 nando EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnandp3 nando supok VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnandn1 nando sto nandm VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnandn2 nandm EN nands VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnandn3 nands supok VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum, holds the stack's middle high while en is low. a pull-down there would let sto
* alone pull nando low and keep bgood up until the bias has collapsed.
xmnandhold nandm EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbgoodp BGOOD nando VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbgoodn BGOOD nando VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
* wire load estimate
Cwire_vbp vbp VSS 8f
* wire load estimate
Cwire_vbn vbn VSS 5f
* wire load estimate
Cwire_src src VSS 3f
* wire load estimate
Cwire_kick kick VSS 2f
* wire load estimate
Cwire_enb enb VSS 3f
* wire load estimate
Cwire_senseb senseb VSS 2f
* wire load estimate
Cwire_sto sto VSS 2f
* wire load estimate, the resistor snake
Cwire_sup sup VSS 10f
* wire load estimate
Cwire_supb supb VSS 2f
* wire load estimate
Cwire_supok supok VSS 2f
* wire load estimate
Cwire_nando nando VSS 2f
* wire load estimate, bottom plate of csense (20% of 200 ff)
Cwire_csense VDD VSS 40f
* wire load estimate
Cwire_iref IREF VSS 10f
* wire load estimate
Cwire_ibsq IBSQ VSS 10f
* wire load estimate
Cwire_bgood BGOOD VSS 3f
.ends beta_multiplier
