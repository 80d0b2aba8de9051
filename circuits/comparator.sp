* Current comparator
.subckt comparator ACCP ACCN PH_SAMPLE PH_COMPARE STROBE CMP VDD VSS

* phase drivers
* W sets sub-ns edges into about 20 fF of switch gates
XMSP1 SB PH_SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half the pfet width balances the edges
XMSN1 SB PH_SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second stage gives S one gate delay after SB, so the dummy fires with the switch
XMSP2 S SB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matches XMSP2
XMSN2 S SB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* auto-zero phase, about 1 ns after S, so the auto-zero and level-shift switches open after the
* memory gates are held and absorb the step that the gate switches leave on the nodes
* long L gives the delay
XMZD1P ZD1 SB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long L gives the delay
XMZD1N ZD1 SB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long L gives the delay
XMZD2P SZB ZD1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long L gives the delay
XMZD2N SZB ZD1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* drives the auto-zero switches
XMZD3P SZ SZB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half the pfet
XMZD3N SZ SZB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cw_ZD1 ZD1 VSS 5f
Cw_SZB SZB VSS 10f
Cw_SZ SZ VSS 10f
* W sets sub-ns edges into the exchange and follower switches
XMCP1 CB PH_COMPARE VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* half the pfet width balances the edges
XMCN1 CB PH_COMPARE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second stage drives the true phase
XMCP2 C CB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matches XMCP2
XMCN2 C CB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire estimates
Cw_SB SB VSS 10f
Cw_S S VSS 10f
Cw_CB CB VSS 15f
Cw_C C VSS 15f

* memory P learns ACCP
* lvt pair with W/L 48 on top of 144: 40 uA at about 0.88 V VSG at the slow corner (node 0.82 V)
XMPA XPM GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
* three times the top device's W/L keeps it in triode, so the pair acts as a self-cascode
XMPB DP GP XPM VDD sky130_fd_pr__pfet_01v8_lvt W=72 L=0.5 ad=20.88 as=20.88 pd=144.58 ps=144.58
* hold capacitor sets the kT/C noise against the 70 ns settling
XCGP GP VDD sky130_fd_pr__cap_mim_m3_1 W=15 L=15
* gate switch, lvt transmission gate because the gate sits near 0.9 V
XMGPN GP S DP VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice the nfet for a balanced on-resistance of about 10 kOhm
XMGPP GP SB DP VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dummy, half of each switch device, takes back the channel charge
XMDPN GP SB GP VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
* half of XMGPP
XMDPP GP S GP VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_XPM XPM VSS 5f
Cw_GP GP VSS 5f
Cw_DP DP VSS 10f

* memory N learns ACCN
* same as XMPA
XMNA XNM GN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
* same as XMPB
XMNB DN GN XNM VDD sky130_fd_pr__pfet_01v8_lvt W=72 L=0.5 ad=20.88 as=20.88 pd=144.58 ps=144.58
* same as XCGP
XCGN GN VDD sky130_fd_pr__cap_mim_m3_1 W=15 L=15
* same as XMGPN
XMGNN GN S DN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as XMGPP
XMGNP GN SB DN VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as XMDPN
XMDNN GN SB GN VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
* same as XMDPP
XMDNP GN S GN VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_XNM XNM VSS 5f
Cw_GN GN VSS 5f
Cw_DN DN VSS 10f

* exchange switches, each memory on its own node outside the compare phase
* lvt transmission gates, about 1 kOhm so 50 uA drops 50 mV
XMOPN DP CB ACCP VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* twice the nfet width
XMOPP DP C ACCP VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* same as XMOPN
XMXPN DP C ACCN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as XMOPP
XMXPP DP CB ACCN VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* same as XMOPN
XMONN DN CB ACCN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as XMOPP
XMONP DN C ACCN VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* same as XMOPN
XMXNN DN C ACCP VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as XMOPP
XMXNP DN CB ACCP VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* inverter-feedback stage on ACCP
* coupling capacitor, large against the auto-zero switch charge
XCCP ACCP IP sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* lvt pfet keeps the trip point near 0.8 V at the slow corner, long L for gain
XMIPP YP IP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* W/L sets a few uA at the trip point
XMIPN YP IP VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* auto-zero switch, small to keep its charge off the 50 fF input
XMZPN IP SZ YP VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* same size as the nfet
XMZPP IP SZB YP VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* level shift: the follower gates follow YP from the node's own level, so both followers
* start off whatever the gap between the node and the inverter trip point
XCFP YP FP sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* reset of the level shift in the sample phase, minimum lvt transmission gate
XMRPN FP SZ ACCP VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* standard pfet, because an lvt one leaks microamps once a conducting source follower lifts FP to VDD
XMRPP FP SZB ACCP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_FP FP VSS 3f
* source follower, W sets 20 uA into ACCP with YP below VDD - 0.1 V at the slow corner
XMFPN FNP FP ACCP ACCP sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sink follower, W sets 20 uA out of ACCP with YP above 0.1 V at the slow corner, and its gm keeps
* the node pole above the loop's crossing
XMFPP FPP FP ACCP ACCP sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* enable switches, off in the sample phase so the memory alone sets the node
XMEPP FNP CB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* rail switch, W keeps its drop small at 20 uA
XMEPN FPP C VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* compensation, lowers the inverter pole so the loop through a conducting follower keeps its phase margin
* Sized with the real node load (extracted dac, both track-and-holds, this cell and the wire), about
* 270 to 285 fF near the crossing. 8 by 8 um left 38 deg at the fast corner with the sink follower
* conducting on the earlier dac's 390 fF.
XCYP YP VSS sky130_fd_pr__cap_mim_m3_1 W=13 L=13
* n-well of the sink follower on ACCP
* Estimated for two 8 um fingers in an n-well of about 2.6 by 8.4 um. The isolated p-well of the
* source follower gets no diode, because the kit's pw2dn model puts its 0.9 nOhm um^2 series resistance on
* ACCP, where ngspice then leaves microamps of rounding error.
XDWFPP VSS ACCP sky130_fd_pr__model__parasitic__diode_pd2nw area=21.8 perim=22
Cw_IP IP VSS 2f
Cw_YP YP VSS 5f
Cw_FNP FNP VSS 2f
Cw_FPP FPP VSS 2f

* inverter-feedback stage on ACCN
* same as XCCP
XCCN ACCN IN sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* same as XMIPP
XMINP YN IN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* same as XMIPN
XMINN YN IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* same as XMZPN
XMZNN IN SZ YN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* same as XMZPP
XMZNP IN SZB YN VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* same as XCFP
XCFN YN FN sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* same as XMRPN
XMRNN FN SZ ACCN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* same as XMRPP
XMRNP FN SZB ACCN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_FN FN VSS 3f
* same as XMFPN
XMFNN FNN FN ACCN ACCN sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as XMFPP
XMFNP FPN FN ACCN ACCN sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* same as XMEPP
XMENP FNN CB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as XMEPN
XMENN FPN C VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as XCYP
XCYN YN VSS sky130_fd_pr__cap_mim_m3_1 W=13 L=13
* same as XDWFPP
XDWFNP VSS ACCN sky130_fd_pr__model__parasitic__diode_pd2nw area=21.8 perim=22
Cw_IN IN VSS 2f
Cw_YN YN VSS 5f
Cw_FNN FNN VSS 2f
Cw_FPN FPN VSS 2f

* differential gain stage, off in the sample phase
* Both nodes drift together when the two memories hold the same injection error, so the latch
* is driven from the difference of the two inverter outputs and their common level is rejected.
* bias for the tail, always on so the tail starts at full current
* long L sets about 2 uA with the gate at VSS
XMBP NB VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* mirror unit
XMBD NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_NB NB VSS 3f
* tail of two mirror units, switched on only in the compare phase
XMAT AT C ATS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror unit
XMAT1 ATS NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror unit
XMAT2 ATS NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_ATS ATS VSS 2f
* lvt input pair in moderate inversion, the tail node stays near 0.2 V at the slow corner
XMA1 OA YN AT VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as XMA1
XMA2 OB YP AT VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt mirror keeps the pair drains high
XMA3 OA OA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as XMA3
XMA4 OB OA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds OB at VDD in the sample phase, so the latch inputs rest at the 0 decision, minimum size
XMAR OB C VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_AT AT VSS 2f
Cw_OA OA VSS 2f
Cw_OB OB VSS 2f
* read-out stage
* Matched to XMA3 against a sink that copies the current of XMA3, so GCS trips where OB rests at
* balance whatever the tail carries. An inverter on OB tripped near mid-supply, far below that
* rest level, and leaned every decision toward 0.
XMG1P GCS OB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as XMA3, copies its current
XMGR GR OA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sink mirror unit, long L for matching
XMGD GR GR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as XMGD
XMG1N GCS GR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds GCS low outside the compare phase, weak so the latch inputs hold for a while after it ends
XMGZ GCS CB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_GR GR VSS 2f
Cw_GCS GCS VSS 3f
* inverters to the latch rails, because the lvt pfet leaves GCS tens of mV above VSS for a 0
* L=0.5 limits the current while GCS crosses the trip point
XMG2P GAP GCS VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* half the pfet width
XMG2N GAP GCS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* same as XMG2P
XMG3P GAN GAP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* same as XMG2N
XMG3N GAN GAP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_GAP GAP VSS 5f
Cw_GAN GAN VSS 5f

* strobed regenerative latch, GAN high (ACCP sinks more) pulls LA low
* tail, W sets about 1 ns regeneration
XMLT LT STROBE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair, W for 1 ns decisions with rail-to-rail inputs
XMLIA XA GAN LT VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as XMLIA
XMLIB XB GAP LT VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cross-coupled nfets, minimum length for fast regeneration
XMLNA LA LB XA VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as XMLNA
XMLNB LB LA XB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cross-coupled pfets, same strength as the nfets
XMLPA LA LB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as XMLPA
XMLPB LB LA VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharge, minimum size is enough for 100 ns
XMLRA LA STROBE VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* same as XMLRA
XMLRB LB STROBE VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* same as XMLRA
XMLRC XA STROBE VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* same as XMLRA
XMLRD XB STROBE VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cw_LT LT VSS 2f
Cw_XA XA VSS 2f
Cw_XB XB VSS 2f
Cw_LA LA VSS 3f
Cw_LB LB VSS 3f

* set-reset latch holds the decision through the precharge
* NAND pull-ups, minimum size
XMQP1 Q LA VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum size
XMQP2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* series pull-down, twice minimum for the stack
XMQN1 Q LA QS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series pull-down
XMQN2 QS QB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as XMQP1
XMRP1 QB LB VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* same as XMQP2
XMRP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* same as XMQN1
XMRN1 QB LB RS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as XMQN2
XMRN2 RS Q VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output buffer, two inverters, W for a 50 fF load in 0.5 ns
XMOP1 QI Q VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half the pfet
XMON1 QI Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* drives CMP
XMOP2 CMP QI VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half the pfet
XMON2 CMP QI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_Q Q VSS 2f
Cw_QB QB VSS 2f
Cw_QS QS VSS 1f
Cw_RS RS VSS 1f
Cw_QI QI VSS 2f
.ends comparator
