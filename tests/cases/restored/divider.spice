* two equal resistors
.subckt divider top mid
r1 top mid 1k
r2 mid 0 1k
.ends divider
