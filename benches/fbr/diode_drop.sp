* bf_fbr diode drop at 100 to 500 nA

* The runner puts the model line and the extracted cell under this title, and names each
* diode's junction current in place of the UPPER_P, UPPER_N, LOWER_P and LOWER_N markers. The
* kit's diode card gives a series resistance of about 1e-11 ohm at these areas, so a source
* current reads in steps of about 61 uA; we read the junction's own current instead.
X1 VP VN VREC VSS bf_fbr
VSS VSS 0 0
VREC VREC 0 3.0
VP VP 0 0
VN VN 0 0

.control
stop after $accepted_points
set noaskquit
save all UPPER_P UPPER_N LOWER_P LOWER_N
foreach temperature -40 27 85
  option temp=$temperature

  * upper diodes, anode above VREC
  dc VP 3.2 3.9 0.001
  let drop = v(vp) - v(vrec)
  let current = UPPER_P
  foreach target 100n 200n 300n 400n 500n
    meas dc drop_upper_p_{$temperature}_{$target} find drop when current=$target
  end
  dc VN 3.2 3.9 0.001
  let drop = v(vn) - v(vrec)
  let current = UPPER_N
  foreach target 100n 200n 300n 400n 500n
    meas dc drop_upper_n_{$temperature}_{$target} find drop when current=$target
  end

  * lower diodes, cathode below VSS
  dc VP -0.2 -0.9 -0.001
  let drop = -v(vp)
  let current = LOWER_P
  foreach target 100n 200n 300n 400n 500n
    meas dc drop_lower_p_{$temperature}_{$target} find drop when current=$target
  end
  dc VN -0.2 -0.9 -0.001
  let drop = -v(vn)
  let current = LOWER_N
  foreach target 100n 200n 300n 400n 500n
    meas dc drop_lower_n_{$temperature}_{$target} find drop when current=$target
  end
end
.endc
.end
