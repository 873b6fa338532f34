* carrier envelope of the modulated_run bench, typed out by benches/stimulus.py: do not edit
* bits 1100000000000000001111010110
venv envelope 0 pwl(
+ 0.0000u 0 25.0000u 0 25.0500u {va} 93.8791u {va}
+ 93.9291u {vb} 244.9115u {vb} 244.9615u {va} 282.6696u {va}
+ 282.7196u {vb} 292.1091u {vb} 292.1591u {va} 301.5487u {va}
+ 301.5987u {vb} 310.9882u {vb} 311.0382u {va} 329.8673u {va}
+ 329.9173u {vb}
+ )
