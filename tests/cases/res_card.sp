res_card: res_xhigh_po segments at tt, 27 C and 1 mV, against gwaith_cells/analysis.py
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
V1 n1 0 1m
X1 n1 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=874.9
V2 n2 0 1m
X2 n2 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=168.775
V3 n3 0 1m
X3 n3 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=0.74
V4 n4 0 1m
X4 n4 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=0.85
V5 n5 0 1m
X5 n5 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=38.3
.control
op
let r_w035_l874p9 = -1m / i(v1)
let r_w069_l168p775 = -1m / i(v2)
let r_w285_l0p74 = -1m / i(v3)
let r_w573_l0p85 = -1m / i(v4)
let r_w573_l38p3 = -1m / i(v5)
print r_w035_l874p9 r_w069_l168p775 r_w285_l0p74 r_w573_l0p85 r_w573_l38p3
.endc
.end
