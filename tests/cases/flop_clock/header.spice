.temp 25
.param vdd=1.2
.param vddh=3.3
