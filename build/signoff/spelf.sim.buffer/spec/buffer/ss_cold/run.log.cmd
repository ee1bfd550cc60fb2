cd /work/main/build/signoff/spelf.sim.buffer/spec/buffer/ss_cold && stdbuf -oL ngspice -b /work/main/build/signoff/spelf.sim.buffer/spec/buffer/ss_cold/run.sp
