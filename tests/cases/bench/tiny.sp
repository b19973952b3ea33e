* tiny: a template for the bench tests
xdut a a_n y y_n vcc 0 vbias vdd_cmos @cell@
xfan y y_n z z_n vcc 0 vbias vdd_cmos cml_buf_m
.control
print @nx@
.endc
.end
