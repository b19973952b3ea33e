# the chain of the supply-ripple row: a buffer and two dividers, left to right
set parts {cml_buf_m cml_div2_m cml_div2_m}
