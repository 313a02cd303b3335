* Load on nets that are not the pads
rp pad_p 0 50
rn pad_n 0 50
