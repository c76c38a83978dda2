.subckt bootstrap_switch VIN VOUT CLK VDD VSS lead=1 lead_w=0.42
* CLOCK BUFFER
xi1n ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.44 as=0.87 pd=3.58 ps=7.16
xi1p ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xi2n ck ckb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p ck ckb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* load on ck and ckdelb, which ckb and ckdel would otherwise kick past the rails
xckc VSS ck VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LEAD DELAY
* d1 falls through a starved pull-down into a 1 x 3.2 um gate, which sets the
* unboosted lead. lead and lead_w size that pull-down: 0.42/1 um gives the 1.2 to 1.8 ns
* that a full-scale step on the 3 pF top plate needs, 3/0.15 um the 0.2 ns or so that an
* isolation switch needs to bring its small bus to the top plate.
* Short input devices keep the CLK edge from kicking d1 past the rails, as long channels did.
* ckearly releases the bottom plate, ckdel closes its switch to VOUT two gates later.
* hold, beside d3, drives xmlead. Its weak pull-down lets xmlead go with xmbot, after g has
* charged, also behind the short lead of the isolation use. The wider xd2p keeps ckdel near
* its old time, because the REF-DAC offset is trimmed to the boost of the isolation use.
xd1n d1 ck nd1 VSS sky130_fd_pr__nfet_01v8 w={lead_w} l=0.15 ad={0.29*lead_w} as={0.29*lead_w} pd={2*lead_w+0.58} ps={2*lead_w+0.58}
xd1s nd1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w={lead_w} l={lead} ad={0.29*lead_w} as={0.29*lead_w} pd={2*lead_w+0.58} ps={2*lead_w+0.58}
xd1p d1 ck VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1c VSS d1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2n ckearly d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2p ckearly d1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3n d3 ckearly VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3p d3 ckearly VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42
xd6n hold ckearly VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd6p hold ckearly VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4n ckdel d3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd4p ckdel d3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42
xd5n ckdelb ckdel VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd5p ckdelb ckdel VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42
xd5c VSS ckdelb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* BOOST CONTROL
* bst and tgn are CLK itself, passed once ckearly and ckdel are high, so both leave on the
* CLK edge at turn-off. Pass gates, not NAND stacks, because a stack's floating middle node
* is kicked below ground and puts more than VDD across its top device.
xsan bst ckearly CLK VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsap bst d3 CLK VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsad bst d3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsin bstb bst VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsip bstb bst VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* Load on bstb, which the rise of bst kicks past VDD. It also delays the release by xmbot,
* which moves the REF thresholds, and 0.75 um splits that shift between ss_cold and ff_hot.
xcbs VSS bstb VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=1 ad=0.22 as=0.22 pd=2.08 ps=2.08
xtan tgn ckdel CLK VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap tgn ckdelb CLK VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtad tgn ckdelb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtin tgp tgn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtip tgp tgn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DISCHARGE RAIL
* ckdis rises with ckb but falls only once bstb is up, after the bottom plate has started
* down, so xmdis never holds more than VDD. The AND is a pass gate for the reason above.
xcan dis bstb ckb VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.44 as=0.87 pd=3.58 ps=7.16
xcap dis bst ckb VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xcad dis bst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* xmdis sets the discharge, so a 4 um pull-down is enough, and it lets less of the rise
* of dis through to ckdis
xcin ckdis dis VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xcip ckdis dis VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* SAMPLING SWITCH
* 14 um keeps the isolation use under 80 ohm at 1.1 V at every corner. VOUT is on the
* middle strip to keep its junction small.
xms VOUT g VIN VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16

* BOOT CAPACITOR
* 0.45 pF gives a boosted drive of about 0.95 VDD against g and the bottom-plate switch
xcb bt bb sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* HOLD, CHARGE TO VDD
* n-well on bt, which rises to VOUT + VDD in track
xmchg bt g VDD bt sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* xmbot alone lets the bottom plate down at turn-off, slowly enough for g to follow through
* xmtop. xmlead (on hold) holds it through the lead, when g charges from the boot capacitor,
* and xmdrain (on dis) holds it while xmdis drains g. Without them it is pulled below ground
* and draws charge back from VOUT through the nfet of its switch. Long channels keep their
* off current, which the held top plate carries in the isolation use, low at 125 C. They
* are no wider, because on the REF top plates that current moves the P4 threshold at ff_hot.
xmbot bb bstb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlead bb hold VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmdrain bb dis VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TRACK, BOOST THE GATE
* The bottom plate follows VOUT, not VIN. A gate at VOUT + VDD never overstresses the
* drain end when VOUT starts below VIN, and the unboosted lead brings VOUT down first
* when it starts above.
xmtop g a bt bt sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xminn bb tgn VOUT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a low-threshold pfet carries the top of the range, where the nfet runs out of gate drive
* at 1.62 V and the boost would stall
xminp VOUT tgp bb VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* xmtop gate follows the bottom plate in track, so its oxide sees VDD and no more. It
* stays on through the bottom plate's fall at turn-off, so that g comes down with it,
* and xmfol holds it on until xmdis has taken g down.
* high threshold, because in the isolation use its off current flows through a and the
* bottom plate into the held top plate
xmoff a ck VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkick a ck bb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfol a g bb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DISCHARGE
xmdis g VDD ckdis VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
.ends bootstrap_switch
