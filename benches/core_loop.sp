Orpid core beta-helper loop gain, core alone

* The same two-copy measurement as benches/mirror.sp, on orpid_core by itself. The tank is
* replaced by its winding resistances, which is all the loop sees near its crossing (0.17 to
* 0.6 GHz), and TB carries the output buffer's tail base network as its load.

.include benches/ptat_sink.sp

* SUPPLY
Vcc vcc 0 {vdd}

* COPY WITH TB FORCED
Xtb_forced vcc 0 input_p_a input_n_a ibias_a cp_a cn_a sp_a sn_a tb_a obb_a orpid_core
Cforce_a tb_a drive_a 1
Vdrive_a drive_a 0 dc 0 ac 1
Rsource_p_a input_p_a 0 50
Rsource_n_a input_n_a 0 50
Rcp_a cp_a vcc 1.8
Rcn_a cn_a vcc 1.8
Rsp_a sp_a 0 1.46
Rsn_a sn_a 0 1.46
XRobb_a vcc obb_a 0 rppd w=1u l=6.5u
XRtb_a tb_a tail_base_a 0 rppd w=1u l=1u
XCtb_a tail_base_a 0 cap_cmim w=58u l=58u
XQtail_a tail_collector_a tail_base_a tail_emitter_a 0 npn13G2 Nx=8
XRet_a tail_emitter_a 0 0 rppd w=40u l=1.9u
Rpair_a vcc tail_collector_a 100
Xsink_a ibias_a 0 ptat_sink

* COPY WITH REF FORCED
Xref_forced vcc 0 input_p_b input_n_b ibias_b cp_b cn_b sp_b sn_b tb_b obb_b orpid_core
Cforce_b xref_forced.xbias.ref drive_b 1
Vdrive_b drive_b 0 dc 0 ac 1
Rsource_p_b input_p_b 0 50
Rsource_n_b input_n_b 0 50
Rcp_b cp_b vcc 1.8
Rcn_b cn_b vcc 1.8
Rsp_b sp_b 0 1.46
Rsn_b sn_b 0 1.46
XRobb_b vcc obb_b 0 rppd w=1u l=6.5u
XRtb_b tb_b tail_base_b 0 rppd w=1u l=1u
XCtb_b tail_base_b 0 cap_cmim w=58u l=58u
XQtail_b tail_collector_b tail_base_b tail_emitter_b 0 npn13G2 Nx=8
XRet_b tail_emitter_b 0 0 rppd w=40u l=1.9u
Rpair_b vcc tail_collector_b 100
Xsink_b ibias_b 0 ptat_sink

.control
ac dec 50 1k 100g

* LOOP GAIN
let back = v(xtb_forced.xbias.ref)/v(tb_a)
let forward = v(tb_b)/v(xref_forced.xbias.ref)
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
        let core_phase_margin_deg = 180 + loop_phase[index] + step*(loop_phase[index+1] - loop_phase[index])
        let f_low = log(real(frequency[index]))
        let f_high = log(real(frequency[index+1]))
        let core_unity_ghz = exp(f_low + step*(f_high - f_low))/1e9
        let found = 1
      end
    end
  end
  let index = index + 1
end

* A missing crossing prints no figure, so the row fails.
if found = 1
  print core_phase_margin_deg core_unity_ghz
else
  echo "loop gain never crosses unity"
end
.endc

.end
