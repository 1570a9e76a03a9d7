* ramp and RC step for the raw file reader
vramp in 0 pwl(0 0 100n 1.8 200n 0)
vstep drive 0 pwl(0 0 20n 0 20.001n 1.8)
rload drive out 10k
cload out 0 1p

.control
set num_threads=1
tran 0.1n 250n
write ramp.raw v(in) v(out)
set filetype=ascii
write ramp_ascii.raw v(in) v(out)
.endc
.end
