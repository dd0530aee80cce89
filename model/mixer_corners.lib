* passive_mixer model cards of the five corners, written by python -m mixer.analysis.model cards from the extracted netlists of the signoff run in the CI on a clean clone at 7bb4bd5, 2026-12-21
.model passive_mixer_tt passive_mixer vth=0.447363 beta=0.0502664 slope=1.3022 body=1.1339 theta=1.84729e-21 temp_volt=0.0258649 c_gate_rf=1.70037e-14 c_gate_if=1.84084e-14 c_rf=5.24864e-14 c_if=8.59898e-14 c_lo=3.3119e-14 r_chain=18712.9 replica_vth=0.408977 replica_beta=0.033005 replica_slope=1.18329
.model passive_mixer_ss passive_mixer vth=0.497729 beta=0.0500557 slope=1.19355 body=1.12593 theta=1.80295e-26 temp_volt=0.0258649 c_gate_rf=1.67132e-14 c_gate_if=1.8119e-14 c_rf=5.35872e-14 c_if=8.79921e-14 c_lo=3.29451e-14 r_chain=18712.9 replica_vth=0.456239 replica_beta=0.0311818 replica_slope=1.07993
.model passive_mixer_ff passive_mixer vth=0.392708 beta=0.0505893 slope=1.33205 body=1.13688 theta=2.46519e-32 temp_volt=0.0258649 c_gate_rf=1.74799e-14 c_gate_if=1.88825e-14 c_rf=5.12425e-14 c_if=8.38632e-14 c_lo=3.31703e-14 r_chain=18712.9 replica_vth=0.360098 replica_beta=0.0342356 replica_slope=1.21503
.model passive_mixer_sf passive_mixer vth=0.472724 beta=0.0501517 slope=1.24791 body=1.12989 theta=3.74355e-23 temp_volt=0.0258649 c_gate_rf=1.68539e-14 c_gate_if=1.82591e-14 c_rf=5.30395e-14 c_if=8.69904e-14 c_lo=3.30317e-14 r_chain=18712.9 replica_vth=0.432575 replica_beta=0.0320368 replica_slope=1.13169
.model passive_mixer_fs passive_mixer vth=0.42011 beta=0.0504362 slope=1.31723 body=1.13536 theta=1.06088e-15 temp_volt=0.0258649 c_gate_rf=1.7239e-14 c_gate_if=1.86427e-14 c_rf=5.18659e-14 c_if=8.49243e-14 c_lo=3.3144e-14 r_chain=18712.9 replica_vth=0.384445 replica_beta=0.0335424 replica_slope=1.19896
