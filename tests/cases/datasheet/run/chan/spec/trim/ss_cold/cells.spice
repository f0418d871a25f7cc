* The cells of bench trim (made-up test input)
* blk, extracted by the project
.subckt blk A B
R1 A B 1k
.ends
