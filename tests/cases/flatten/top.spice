* a top cell in a second file

.subckt top p q
XOUTER p q side outer
XTAP side 0 ptap1
.ends
