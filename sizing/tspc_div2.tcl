# shipped versions of tspc_div2; MOS width and length in um, as in cells/tspc_div2_N.cdl
set shipped {
    1 {
        mp3 {0.84 0.13} mp4 {0.84 0.13} mn3 {0.42 0.13}
        mp5 {0.42 0.13} mn4 {0.74 0.13} mn5 {0.74 0.13} mp8 {0.15 0.13}
        mp6 {0.84 0.13} mn6 {0.74 0.13} mn7 {0.74 0.13}
        mn8 {0.42 0.13} mp7 {0.64 0.13}
    }
}
