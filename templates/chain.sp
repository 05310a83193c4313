* jetlvf timed path chain ${chain} at ${use}
.lib "${models}" ${section}
${includes}
.temp ${temp}
.option ${options}

* SUPPLIES
vvpwr vpwr 0 ${vdd}
vvpb vpb 0 ${vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0

* STIMULUS
vclk ${clock} 0 PWL(${clock_pwl})
vreset ${reset} 0 PWL(${reset_pwl})
vdata ${data} 0 PWL(${data_pwl})
${ties}

* CHAIN
${instances}

* WIRES
${wires}

.control
set num_threads=1
alterparam MC_MM_SWITCH=0
reset
tran ${step} ${stop} 0 ${step}
${measures}
echo "* chain ${use}" > ${results}
${echoes}
echo "end = 1" >> ${results}
.endc
.end
