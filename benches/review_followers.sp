* Sample-phase follower conflict
* learning memory, sized as in the comparator
VDD VDD 0 {vdd}
XMA XM NODE VDD VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMB NODE NODE XM VDD sky130_fd_pr__pfet_01v8_lvt W=72 L=0.5 ad=20.88 as=20.88 pd=144.58 ps=144.58
* inverter on the node with both followers on, the stage as the first plan drew it
XMIP Y NODE VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN Y NODE 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMFN VDD Y NODE NODE sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFP 0 Y NODE NODE sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* node sink standing in for the track-and-hold and ladder legs
ISINK NODE 0 10u
.control
set num_threads=1
op
let mem10 = -i(vdd)
let node10 = v(node)
let y10 = v(y)
let learn10 = abs(@m.xma.msky130_fd_pr__pfet_01v8_lvt[id])
let share10 = learn10 / 10e-6 * 100
echo "case1_node_10_v = $&node10"
echo "case1_learned_share_10_pct = $&share10"
alter ISINK dc = 40u
op
let node40 = v(node)
let y40 = v(y)
let learn40 = abs(@m.xma.msky130_fd_pr__pfet_01v8_lvt[id])
let share40 = learn40 / 40e-6 * 100
echo "case1_node_40_v = $&node40"
echo "case1_stage_out_40_v = $&y40"
echo "case1_learned_share_40_pct = $&share40"
.endc
.end
