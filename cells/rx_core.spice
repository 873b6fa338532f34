* rx_core: baseband OTA and slicer
.include bb_ota.spice
.include slicer.spice

.subckt rx_core sum vcm amp vth trim_os3 trim_os2 trim_os1 trim_os0 hys1 hys0 rx_data ibias_ota ibias_slc vdd vss
xota sum vcm amp ibias_ota vdd vss bb_ota
xslc amp vth trim_os3 trim_os2 trim_os1 trim_os0 hys1 hys0 rx_data ibias_slc vdd vss slicer
.ends rx_core
