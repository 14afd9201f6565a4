* run {{index}}: {{label}}
alterparam alo = {{alo}}
alterparam ahi = {{ahi}}
alterparam toff = {{toff}}
reset
tran {{tstep}} {{tstop}} 0 {{tmax}}
write {{raw}} {{saves}}
destroy all
