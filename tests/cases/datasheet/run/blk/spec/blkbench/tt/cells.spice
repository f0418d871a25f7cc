* The cells of bench blkbench (made-up test input)
* blk, extracted by Magic
.subckt blk A B
R1 A B 1k
.ends
