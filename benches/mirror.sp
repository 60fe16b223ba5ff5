Orpid bias beta-helper loop gain

* The helper loop closes inside the core, so no series break can be placed from here.
* Two copies of the whole prescaler are used instead, so the loads on VB are exactly the real
* ones: one has the base line TB forced, the other the reference collector (ref), each through
* 1 F. The loop gain is minus the product of the two one-way gains. The reference collector is
* named as the drawn core's extraction names it (xbias_ref), so the deck runs on the extracted core.
.include spice/orpid.sp
.include benches/ptat_sink.sp

* SUPPLY
Vcc vcc 0 {vdd}

* COPY WITH TB FORCED
Xtb_forced vcc 0 input_p_a input_n_a ibias_a out_p_a out_n_a orpid
Cforce_a xtb_forced.tb drive_a 1
Vdrive_a drive_a 0 dc 0 ac 1
Rsource_p_a input_p_a 0 50
Rsource_n_a input_n_a 0 50

* PTAT sink
Xsink_a ibias_a 0 ptat_sink

* COPY WITH REF FORCED
Xref_forced vcc 0 input_p_b input_n_b ibias_b out_p_b out_n_b orpid
Cforce_b xref_forced.xcore.xbias_ref drive_b 1
Vdrive_b drive_b 0 dc 0 ac 1
Rsource_p_b input_p_b 0 50
Rsource_n_b input_n_b 0 50

* PTAT sink
Xsink_b ibias_b 0 ptat_sink

.control
ac dec 50 1k 100g

* LOOP GAIN
let back = v(xtb_forced.xcore.xbias_ref)/v(xtb_forced.tb)
let forward = v(xref_forced.tb)/v(xref_forced.xcore.xbias_ref)
let loop = -back*forward
let loop_mag = mag(loop)
let loop_phase = cph(loop)*180/pi

* UNITY CROSSING
let points = length(loop_mag)
let index = 0
let found = 0
while index < points - 1
  if found = 0
    if loop_mag[index] >= 1
      if loop_mag[index+1] < 1
        let step = log(loop_mag[index])/(log(loop_mag[index]) - log(loop_mag[index+1]))
        let phase_margin_deg = 180 + loop_phase[index] + step*(loop_phase[index+1] - loop_phase[index])
        let f_low = log(real(frequency[index]))
        let f_high = log(real(frequency[index+1]))
        let unity_ghz = exp(f_low + step*(f_high - f_low))/1e9
        let found = 1
      end
    end
  end
  let index = index + 1
end

* A missing crossing prints no figure, so the row fails.
if found = 1
  print phase_margin_deg unity_ghz
else
  echo "loop gain never crosses unity"
end
.endc

.end
