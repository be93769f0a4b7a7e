* odt_gate
.subckt odt_gate on_b trim0 trim1 trim2 trim3 trim4 trim5 gb g0 g1 g2 g3 g4 g5 vddq vss n=1
* n is the number of legs on the outputs; widths follow the pfet gate they drive.

* define a branch gate: low when the group is on and its trim bit is 1
.subckt odt_gate_nand on t g vddq vss d=1
XMPA g on vddq vddq sky130_fd_pr__pfet_01v8 w={max(0.42,0.1*d)} l=0.15 ad={0.29*max(0.42,0.1*d)} as={0.29*max(0.42,0.1*d)} pd={2*max(0.42,0.1*d)+0.58} ps={2*max(0.42,0.1*d)+0.58} $ 0.1 um a um of driven gate: turn-off edge as fast as the group's base
XMPB g t vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static trim input, minimum size
XMNA g on n1 vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.06*d)} l=0.15 ad={0.29*max(0.42,0.06*d)} as={0.29*max(0.42,0.06*d)} pd={2*max(0.42,0.06*d)+0.58} ps={2*max(0.42,0.06*d)+0.58} $ 2-stack: turn-on need not be fast (the pull-down waits for turn-off only)
XMNB n1 t vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.06*d)} l=0.15 ad={0.29*max(0.42,0.06*d)} as={0.29*max(0.42,0.06*d)} pd={2*max(0.42,0.06*d)+0.58} ps={2*max(0.42,0.06*d)+0.58} $ same as the stack's top
.ends odt_gate_nand

* invert the group enable
XMPI on on_b vddq vddq sky130_fd_pr__pfet_01v8 w={1.2*n} l=0.15 ad={0.348*n} as={0.348*n} pd={2.4*n+0.58} ps={2.4*n+0.58} $ drives seven gate inputs, about 10 fF a leg
XMNI on on_b vss vss sky130_fd_pr__nfet_01v8 w={0.6*n} l=0.15 ad={0.174*n} as={0.174*n} pd={1.2*n+0.58} ps={1.2*n+0.58} $ half the pfet
* drive the base branch gates
XMPB gb on vddq vddq sky130_fd_pr__pfet_01v8 w={4.1*n} l=0.15 ad={1.189*n} as={1.189*n} pd={8.2*n+0.58} ps={8.2*n+0.58} $ 0.1 um a um of the 41.4 um base pfet gate a leg
XMNB gb on vss vss sky130_fd_pr__nfet_01v8 w={1.2*n} l=0.15 ad={0.348*n} as={0.348*n} pd={2.4*n+0.58} ps={2.4*n+0.58} $ turn-on, not timed by the interlock
* drive the trim branch gates
XN0 on trim0 g0 vddq vss odt_gate_nand d={0.45*n} $ weight 1
XN1 on trim1 g1 vddq vss odt_gate_nand d={0.9*n} $ weight 2
XN2 on trim2 g2 vddq vss odt_gate_nand d={1.8*n} $ weight 4
XN3 on trim3 g3 vddq vss odt_gate_nand d={3.6*n} $ weight 8
XN4 on trim4 g4 vddq vss odt_gate_nand d={7.2*n} $ weight 16
XN5 on trim5 g5 vddq vss odt_gate_nand d={14.4*n} $ weight 32
.ends odt_gate
