* The cells of bench snm
.subckt bitcell A
.ends
