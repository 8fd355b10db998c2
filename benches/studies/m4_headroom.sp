Diode-connected M4 at the fast, hot and slow, cold crossings

* Each study device is one 1 um wide finger swept in VSG. A finger carrying a
* current I stands for an M4 of total width W at I*W/(1 um), because m
* fingers in parallel copy one finger exactly. We find the current per finger
* that gives VSG = 0.27 V at fs, 125 C and read VSG at that same current per
* finger at every other corner, so the result holds for every total width.

.control
set num_threads=1
set rndseed=1
setcs models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
set lengths = ( 0.35 0.5 1 2 4 )
set currents = ( )

foreach corner fs sf ss ff tt
  circbyline m4 diodes at $corner
  circbyline .lib \"$models\" $corner
  circbyline Vdd vdd 0 1.1
  circbyline Vsg vdd g 0
  circbyline X1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=$lengths[1]
  circbyline X2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=$lengths[2]
  circbyline X3 d3 d3 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=$lengths[3]
  circbyline X4 d4 d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=$lengths[4]
  circbyline X5 d5 d5 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=$lengths[5]
  circbyline Vm1 d1 g 0
  circbyline Vm2 d2 g 0
  circbyline Vm3 d3 g 0
  circbyline Vm4 d4 g 0
  circbyline Vm5 d5 g 0
  circbyline .end

  foreach celsius 125 -40
    option temp=$celsius
    dc Vsg 0 1.3 2m

    * current per finger at the target, taken at fs, 125 C only
    strcmp other "$corner" "fs"
    if $other = 0
      if $celsius = 125
        foreach k 1 2 3 4 5
          meas dc finger_current find i(Vm$k) at=0.27
          set currents = ( $currents "$&finger_current" )
        end
      end
    end

    foreach k 1 2 3 4 5
      meas dc balance find v(g) when i(Vm$k)=$currents[$k]
      let vsg = 1.1 - balance
      echo vsg4[$corner,$celsius,$lengths[$k]] = $&vsg
    end
  end
  remcirc
end

* total width for 4 and 8 uA of M4 current
foreach k 1 2 3 4 5
  let width_4u = 4e-6/$currents[$k]
  let width_8u = 8e-6/$currents[$k]
  echo finger_current[$lengths[$k]] = $currents[$k]
  echo width_4u[$lengths[$k]] = $&width_4u
  echo width_8u[$lengths[$k]] = $&width_8u
end
.endc
.end
