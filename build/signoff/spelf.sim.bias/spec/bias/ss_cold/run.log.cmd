cd /work/main/build/signoff/spelf.sim.bias/spec/bias/ss_cold && stdbuf -oL ngspice -b /work/main/build/signoff/spelf.sim.bias/spec/bias/ss_cold/run.sp
