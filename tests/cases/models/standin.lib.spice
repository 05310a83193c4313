* stand-in model library for deck tests; the RC cell uses no device model
