cd /work/main/build/signoff/sar_adc.sim.divtest/spec/divtest/tt && stdbuf -oL ngspice -b /work/main/build/signoff/sar_adc.sim.divtest/spec/divtest/tt/run.sp
