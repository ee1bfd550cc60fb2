cd /work/main/build/signoff/spelf.sim.dcca/spec/dcca/tt && stdbuf -oL ngspice -b /work/main/build/signoff/spelf.sim.dcca/spec/dcca/tt/run.sp
