* lsup_x1 standby currents by hand: one copy per input state, no options
.include header.spice
.include cells.spice

xlow alow xlow vddlow vddhlow 0 lsup_x1
vvddlow vddlow 0 {vdd}
vvddhlow vddhlow 0 {vddh}
valow alow 0 0
clow xlow 0 10f

xhigh ahigh xhigh vddhigh vddhhigh 0 lsup_x1
vvddhigh vddhigh 0 {vdd}
vvddhhigh vddhhigh 0 {vddh}
vahigh ahigh 0 {vdd}
chigh xhigh 0 10f

.control
op
let ivdd_low = -i(vvddlow)
let ivddh_low = -i(vvddhlow)
let ivdd_high = -i(vvddhigh)
let ivddh_high = -i(vvddhhigh)
print ivdd_low
print ivddh_low
print ivdd_high
print ivddh_high
quit
.endc
.end
