* The cells of bench read
* colslice, extracted by Magic
.subckt colslice A
.ends
