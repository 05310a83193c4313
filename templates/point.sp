* ${label}
${alters}
tran ${step} ${stop} 0 ${step}
${measures}
destroy all
shell exec sh cpu.sh run ${key} ${stop}
