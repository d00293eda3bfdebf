No DC solution: a switched current source that always opposes the sign of its node

* A positive node draws 1 mA out of it, and a node at or below zero gets 1 mA
* pushed in, so no node voltage satisfies the resistor and every solve fails.
* OPTIONS
R1 x 0 1k
B1 0 x I = v(x) > 0 ? -1m : 1m

.control
set num_threads=1
op
print v(x)
rusage totiter
.endc

.end
