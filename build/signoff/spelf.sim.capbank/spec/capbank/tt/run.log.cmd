cd /work/main/build/signoff/spelf.sim.capbank/spec/capbank/tt && stdbuf -oL ngspice -b /work/main/build/signoff/spelf.sim.capbank/spec/capbank/tt/run.sp
