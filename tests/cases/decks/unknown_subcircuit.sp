* Fails: the subcircuit it places is defined nowhere
v1 top 0 3.3
x1 top 0 hearef_missing
r1 top 0 1k
.control
op
.endc
.end
