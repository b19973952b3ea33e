# shipped versions of tspc_dff; MOS width and length in um, as in cells/tspc_dff_N.cdl
set shipped {
    1 {
        mn1 {0.42 0.13} mp1 {0.64 0.13} mn2 {0.74 0.13} mp2 {1.12 0.13}
        mp3 {0.84 0.13} mp4 {0.84 0.13} mn3 {0.42 0.13}
        mp5 {0.42 0.13} mn4 {0.74 0.13} mn5 {0.74 0.13} mp8 {0.15 0.13}
        mp6 {0.84 0.13} mn6 {0.42 0.13} mn7 {0.42 0.13}
        mn8 {0.74 0.13} mp7 {1.12 0.13}
    }
}
