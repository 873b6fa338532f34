* prowl_wake_rx: receiver top
.subckt prowl_wake_rx rf_in trim_os3 trim_os2 trim_os1 trim_os0 hys1 hys0 thr1 thr0 sens rx_data field vdd vss
xdet rf_in det idle ibias_det vdd vss env_det
xfb det sum amp settle vdd vss bb_fbnet
xcore sum vcm amp vth trim_os3 trim_os2 trim_os1 trim_os0 hys1 hys0 rx_data ibias_ota ibias_slc vdd vss rx_core
xctl det idle ready rx_data sens settle field ibias_ctl vdd vss settle_ctl
xrst amp vcm rx_data field settle sum ibias_rst vdd vss bb_restore
xref thr1 thr0 ibias_det ibias_ota ibias_slc ibias_ctl ibias_rst vcm vth ready vdd vss bias_ref

* estimated wire loads between blocks
cw_det det vss 4f
cw_idle idle vss 2f
cw_sum sum vss 2f
cw_amp amp vss 4f
cw_settle settle vss 2f
cw_ready ready vss 2f
cw_vcm vcm vss 3f
cw_vth vth vss 3f
cw_ibias_det ibias_det vss 2f
cw_ibias_ota ibias_ota vss 3f
cw_ibias_slc ibias_slc vss 3f
cw_ibias_ctl ibias_ctl vss 2f
cw_ibias_rst ibias_rst vss 2f
.ends prowl_wake_rx
