* swtie_x1, a cell with no input: HI held at VDD and LO at VSS through resistors, and known resistors between the
* supplies for hand-checked standby figures
.subckt swtie_x1 HI LO VDD VDDH VSS
r_hi VDD HI 10k
r_lo LO VSS 10k
r_vdd VDD VSS 1meg
r_vddh VDDH VSS 3.3meg
.ends swtie_x1
