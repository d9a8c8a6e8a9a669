* one res_xhigh_po body
.subckt rcell a b
xr1 a b b sky130_fd_pr__res_xhigh_po_0p35 l=20
.ends rcell
