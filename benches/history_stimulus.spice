* det stimulus of the history bench, typed out by benches/stimulus.py: do not edit
* bits 000010000000000001001010011000011110101001100001111010100110000111111
vdet_src det_src 0 pwl(
+ 0.0000u {det_rest-det_step} 37.5081u {det_rest-det_step} 38.0081u {det_rest} 46.9476u {det_rest}
+ 47.4476u {det_rest-det_step} 160.2220u {det_rest-det_step} 160.7220u {det_rest} 169.6615u {det_rest}
+ 170.1615u {det_rest-det_step} 188.5406u {det_rest-det_step} 189.0406u {det_rest} 197.9801u {det_rest}
+ 198.4801u {det_rest-det_step} 207.4196u {det_rest-det_step} 207.9196u {det_rest} 216.8591u {det_rest}
+ 217.3591u {det_rest-det_step} 235.7382u {det_rest-det_step} 236.2382u {det_rest} 254.6173u {det_rest}
+ 255.1173u {det_rest-det_step} 292.3754u {det_rest-det_step} 292.8754u {det_rest} 330.1335u {det_rest}
+ 330.6335u {det_rest-det_step} 339.5730u {det_rest-det_step} 340.0730u {det_rest} 349.0125u {det_rest}
+ 349.5125u {det_rest-det_step} 358.4521u {det_rest-det_step} 358.9521u {det_rest} 367.8916u {det_rest}
+ 368.3916u {det_rest-det_step} 386.7706u {det_rest-det_step} 387.2706u {det_rest} 405.6497u {det_rest}
+ 406.1497u {det_rest-det_step} 443.4078u {det_rest-det_step} 443.9078u {det_rest} 481.1659u {det_rest}
+ 481.6659u {det_rest-det_step} 490.6055u {det_rest-det_step} 491.1055u {det_rest} 500.0450u {det_rest}
+ 500.5450u {det_rest-det_step} 509.4845u {det_rest-det_step} 509.9845u {det_rest} 518.9240u {det_rest}
+ 519.4240u {det_rest-det_step} 537.8031u {det_rest-det_step} 538.3031u {det_rest} 556.6822u {det_rest}
+ 557.1822u {det_rest-det_step} 594.4403u {det_rest-det_step} 594.9403u {det_rest} 651.3274u {det_rest}
+ )
