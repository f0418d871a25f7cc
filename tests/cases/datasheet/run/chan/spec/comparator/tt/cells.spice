* The cells of bench comparator (made-up test input)
* comparator
.subckt comparator A B
R1 A B 1k
.ends
