cd /work/main/build/signoff/spelf.sim.cmfb/spec/cmfb/ss_cold && stdbuf -oL ngspice -b /work/main/build/signoff/spelf.sim.cmfb/spec/cmfb/ss_cold/run.sp
