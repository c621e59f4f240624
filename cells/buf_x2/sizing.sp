buf_x2 first-stage sizing against sg13g2_buf_2
* the kit's .spiceinit loads the compact models, so run with PDK=ihp-sg13g2 and
* SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice (the machine default PDK is sky130A)

.control
set num_threads=1
setcs models = $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
setcs library = $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* corners
set corners = ( tt ss )
set temperatures = ( 25 125 )
set supplies = ( 1.2 1.08 )

* first-stage ladder in um
* the ladder stops at 0.80 because the template's lv active bands hold one finger of at most 0.82 (nmos) and 1.14
* (pmos). the pmos is 1.4 times the nmos, so that both edges reach the figures of sg13g2_buf_2 at about the same
* first stage. a ratio that makes the two edges equal (about 1.1) costs input capacitance, because the kit cell
* falls faster than it rises.
set widths = ( 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 )
set ratio = 1.4

* layout margin in fF on net1 of a second copy of every ladder step, the top of the range that extraction is
* expected to add there
set parasitic = 1.5

* vectors do not outlive a transient's plot, so they are made again for every corner
foreach corner 1 2
  set process = $corners[$corner]
  let vdd = $supplies[$corner]
  let rising = 200p
  let risen = rising + 50p/0.6
  let falling = 1200p
  let fallen = falling + 50p/0.6

  * ngspice cannot swap the .lib section of a loaded circuit, and .if does not gate .lib, so every corner
  * is built line by line
  circbyline buf_x2 sizing $process
  circbyline .lib $models mos_$process
  circbyline .include $library
  circbyline .temp $temperatures[$corner]
  circbyline .options method=gear
  circbyline .subckt buf_x2 X A VDD VSS wn=0.15u wp=0.21u extra=0
  circbyline xn0 net1 A VSS VSS sg13_lv_nmos w=wn l=0.13u ng=1
  circbyline xp0 net1 A VDD VDD sg13_lv_pmos w=wp l=0.13u ng=1
  circbyline xn1 X net1 VSS VSS sg13_lv_nmos w=1.64u l=0.13u ng=2
  circbyline xp1 X net1 VDD VDD sg13_lv_pmos w=2.28u l=0.13u ng=2
  circbyline cnet net1 VSS extra
  circbyline .ends
  circbyline vdd vdd 0 $&vdd

  * kit cell
  set names = ( kit )
  set cells = ( sg13g2_buf_2 )
  set nmos = ( 0.64 )
  set pmos = ( 1.00 )
  set extras = ( 0 )
  circbyline vakit akit 0 pwl(0 0 $&rising 0 $&risen $&vdd $&falling $&vdd $&fallen 0)
  circbyline xkit xkit akit vdd 0 sg13g2_buf_2
  circbyline ckit xkit 0 10f

  * ladder, bare and with the layout margin
  let step = 1
  let extra = $parasitic*1f
  foreach width $widths
    let microns = $width*$ratio
    let wn = $width*1u
    let wp = microns*1u
    set names = ( $names $&step p$&step )
    set cells = ( $cells buf_x2 buf_x2 )
    set nmos = ( $nmos $width $width )
    set pmos = ( $pmos $&microns $&microns )
    set extras = ( $extras 0 $parasitic )
    circbyline va$&step a$&step 0 pwl(0 0 $&rising 0 $&risen $&vdd $&falling $&vdd $&fallen 0)
    circbyline xbuf$&step x$&step a$&step vdd 0 buf_x2 wn=$&wn wp=$&wp extra=0
    circbyline c$&step x$&step 0 10f
    circbyline vap$&step ap$&step 0 pwl(0 0 $&rising 0 $&risen $&vdd $&falling $&vdd $&fallen 0)
    circbyline xbufp$&step xp$&step ap$&step vdd 0 buf_x2 wn=$&wn wp=$&wp extra=$&extra
    circbyline cp$&step xp$&step 0 10f
    let step = step + 1
  end
  circbyline .end

  tran 1p 2.2n 0 1p

  let vdd = $supplies[$corner]
  let low = 0.2*vdd
  let half = 0.5*vdd
  let high = 0.8*vdd
  echo
  echo "corner $process, $&vdd V, $temperatures[$corner] C, 10 fF load"
  echo "cell wn_um wp_um extra_fF cin_rise_fF cin_fall_fF slew_rise_ps slew_fall_ps delay_rise_ps delay_fall_ps within_kit"
  let position = 1
  foreach name $names
    meas tran charge_rise integ i(va$name) from=100p to=1150p
    meas tran charge_fall integ i(va$name) from=1150p to=2200p
    meas tran slew_rise trig v(x$name) val=$&low rise=1 targ v(x$name) val=$&high rise=1
    meas tran slew_fall trig v(x$name) val=$&high fall=1 targ v(x$name) val=$&low fall=1
    meas tran delay_rise trig v(a$name) val=$&half rise=1 targ v(x$name) val=$&half rise=1
    meas tran delay_fall trig v(a$name) val=$&half fall=1 targ v(x$name) val=$&half fall=1

    if position = 1
      let kit_rise = slew_rise
      let kit_fall = slew_fall
    end
    let within = (slew_rise <= kit_rise) & (slew_fall <= kit_fall)

    * fF and ps, slews to two decimals so that near ties show
    let charged = floor(-charge_rise/vdd*1e16 + 0.5)/10
    let discharged = floor(charge_fall/vdd*1e16 + 0.5)/10
    let rise = floor(slew_rise*1e14 + 0.5)/100
    let fall = floor(slew_fall*1e14 + 0.5)/100
    let up = floor(delay_rise*1e13 + 0.5)/10
    let down = floor(delay_fall*1e13 + 0.5)/10
    echo "$cells[$&position] $nmos[$&position] $pmos[$&position] $extras[$&position] $&charged $&discharged $&rise $&fall $&up $&down $&within"
    let position = position + 1
  end
end
.endc

.end
