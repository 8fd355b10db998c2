Output balance level against a fixed or ratiometric vref

* The balance level is taken as VDD - VSG4 of the output mirror's diode side.
* The three study sizes of M4 carry 4 uA and each puts VSG4 near 0.27 V at
* fs, 125 C. Every crossing of corner, temperature and supply is recorded.

.control
set num_threads=1
set rndseed=1
setcs models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
set sizes = ( w1_l0.35 w10_l1 w45_l4 )
set supplies = ( )
set balance1 = ( )
set balance2 = ( )
set balance3 = ( )

foreach corner tt ss ff sf fs
  circbyline vref level at $corner
  circbyline .lib \"$models\" $corner
  circbyline Vdd vdd 0 1.1
  circbyline X1 b1 b1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35
  circbyline X2 b2 b2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1
  circbyline X3 b3 b3 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=45 L=4
  circbyline I1 b1 0 4u
  circbyline I2 b2 0 4u
  circbyline I3 b3 0 4u
  circbyline .end

  foreach celsius -40 27 125
    option temp=$celsius
    foreach supply 1.1 1.5
      alter Vdd $supply
      op
      set supplies = ( $supplies $supply )
      set balance1 = ( $balance1 "$&v(b1)" )
      set balance2 = ( $balance2 "$&v(b2)" )
      set balance3 = ( $balance3 "$&v(b3)" )
      echo balance[$corner,$celsius,$supply,$sizes[1]] = $&v(b1)
      echo balance[$corner,$celsius,$supply,$sizes[2]] = $&v(b2)
      echo balance[$corner,$celsius,$supply,$sizes[3]] = $&v(b3)
    end
  end
  remcirc
end

* fixed vref and vref as a fraction of VDD, best case over every crossing
compose supply values $supplies
let low = supply lt 1.3
let fraction = vector(1001)/1000
foreach k 1 2 3
  if $k = 1
    compose balance values $balance1
  end
  if $k = 2
    compose balance values $balance2
  end
  if $k = 3
    compose balance values $balance3
  end

  * push the 1.5 V crossings out of the 1.1 V extremes
  let at_low = balance*low + 10*(1 - low)
  let low_min = vecmin(at_low)
  let at_low = balance*low - 10*(1 - low)
  let low_max = vecmax(at_low)
  let spread_1v1_mv = 1000*(low_max - low_min)
  let fixed_vref = (vecmax(balance) + vecmin(balance))/2
  let fixed_error_mv = 1000*(vecmax(balance) - vecmin(balance))/2

  let worst = 0*fraction
  let n = length(balance)
  let i = 0
  while i lt n
    let error = abs(fraction*supply[i] - balance[i])
    let worst = (worst + error + abs(worst - error))/2
    let i = i + 1
  end
  let best = vecmin(worst)
  let pick = worst le best
  let best_fraction = vecmax(pick*fraction)
  let fraction_error_mv = 1000*best

  echo balance_min_1v1[$sizes[$k]] = $&low_min
  echo balance_max_1v1[$sizes[$k]] = $&low_max
  echo spread_1v1_mv[$sizes[$k]] = $&spread_1v1_mv
  echo best_fixed_vref[$sizes[$k]] = $&fixed_vref
  echo fixed_vref_error_mv[$sizes[$k]] = $&fixed_error_mv
  echo best_fraction[$sizes[$k]] = $&best_fraction
  echo fraction_error_mv[$sizes[$k]] = $&fraction_error_mv
end
.endc
.end
