# shipped versions of cml_latch; resistor sizes in um. The tree is cml_and2's with the cascode
# replaced by the hold pair, so it starts from the same point: rppd loads, and a tail of rppd
# followed by tail_rsil_n equal rsil segments in series.
set shipped {
    l {tail_ma 0.3 nx 1 load_w 0.5 load_l 1.60 tail_w 0.5 tail_l 1.54 tail_rsil_w 0.5 tail_rsil_l 12.42 tail_rsil_n 10}
    m {tail_ma 0.8 nx 2 load_w 1.0 load_l 1.115 tail_w 1.0 tail_l 1.07 tail_rsil_w 0.6 tail_rsil_l 10.80 tail_rsil_n 5}
    h {tail_ma 2.0 nx 4 load_w 2.5 load_l 1.11 tail_w 2.5 tail_l 1.03 tail_rsil_w 1.5 tail_rsil_l 10.52 tail_rsil_n 5}
}
