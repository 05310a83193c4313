* ${label}
${alters}
tran ${step} ${stop} 0 ${step}
${measures}
destroy all
