# shipped versions of cml_buf; resistor sizes in um, all rppd
set shipped {
    l {tail_ma 0.3 nx 1 load_w 0.5 load_l 1.56 tail_w 0.5 tail_l 10.24}
    m {tail_ma 0.8 nx 1 load_w 1.0 load_l 1.10 tail_w 1.0 tail_l 7.60}
    h {tail_ma 2.0 nx 3 load_w 2.2 load_l 0.94 tail_w 2.2 tail_l 6.67}
}
