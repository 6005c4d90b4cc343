* a cell that instances itself through another

.subckt first a
XSECOND a second
.ends

.subckt second a
XFIRST a first
.ends
