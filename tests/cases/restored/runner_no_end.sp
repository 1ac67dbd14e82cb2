* a deck that stops before its .end
v1 a 0 0.1
r1 a 0 1k
