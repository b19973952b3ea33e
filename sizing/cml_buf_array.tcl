# a row of abutted cml_buf cells, left to right, so that every pair of widths meets once
set parts {cml_buf_l cml_buf_m cml_buf_m cml_buf_h}
