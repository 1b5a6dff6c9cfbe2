* column
.temp 27.0
.param vdd=3.3
.param dvdd=1.8
.csparam dvdd_level={dvdd}
