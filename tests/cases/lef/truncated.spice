* A deck cut short inside its subcircuit
.subckt lefcase a b
R1 a b 1k
