# cml_and2 between cml_buf_m on both sides, so that each cml_and2 edge meets a one-level cell and
# every pair of cml_and2 widths but one meets once
set parts {cml_buf_m cml_and2_l cml_and2_m cml_and2_h cml_buf_m}
