* Options and supply of a signoff header, without the kit and without rshunt
.option reltol=1e-5 abstol=1e-16 gmin=1e-15
.temp 27
.param vdd=3.3
