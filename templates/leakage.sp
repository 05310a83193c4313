* ${label}
option ${options}
${alters}
tran ${step} ${stop} 0 ${largest}
${measures}
destroy all
shell exec sh cpu.sh run ${key} ${stop}
option ${restore}
