* two resistors into one node, one of them in a subcircuit
.subckt load a
rload a 0 2k
.ends load
vin in 0 dc 0 ac 1
rsource in out 1k
x1 out load
cout out 0 10p
.control
set num_threads=1
noise v(out) vin dec 2 1e3 1e9 1
setplot noise1
set filetype=binary
write noise_rc.raw
.endc
.end
