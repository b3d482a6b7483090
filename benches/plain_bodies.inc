* PLAIN RES_XHIGH_PO SEGMENTS
* Each segment as one plain resistor of the card's value at low voltage (heads and body, tt sheet), which
* ngspice gives thermal noise. The kit's body is an expression of its voltage and noiseless in .noise, so
* a copy of a run's cells.spice with sky130_fd_pr__res_xhigh_po_ renamed plain_xhigh_ and this file
* included shows what the noise bench leaves out. The substrate capacitance of the segments is left out.
.subckt plain_xhigh_0p35 r0 r1 sub l=1
R0 r0 r1 {376.4 / (0.27115 + 1.41) + 2000 * (l - 0.0592) / 0.27115}
.ends plain_xhigh_0p35
.subckt plain_xhigh_0p69 r0 r1 sub l=1
R0 r0 r1 {376.4 / (0.634 + 1.41) + 2000 * (l - 0.0592) / 0.634}
.ends plain_xhigh_0p69
.subckt plain_xhigh_2p85 r0 r1 sub l=1
R0 r0 r1 {376.4 / (2.794 + 1.41) + 2000 * (l - 0.0592) / 2.794}
.ends plain_xhigh_2p85
.subckt plain_xhigh_5p73 r0 r1 sub l=1
R0 r0 r1 {376.4 / (5.674 + 1.41) + 2000 * (l - 0.0592) / 5.674}
.ends plain_xhigh_5p73
