cd /work/main/build/signoff/spelf.sim.lvlshift/spec/lvlshift/ss_cold && stdbuf -oL ngspice -b /work/main/build/signoff/spelf.sim.lvlshift/spec/lvlshift/ss_cold/run.sp
