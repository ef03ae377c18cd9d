source [file join [file dirname [file normalize [info script]]] .. measure.tcl]

measure::post noise {
    set inputs [measure::read_pairs [measure::data_file noise.dat]]
    measure::check_pinned $inputs 0.005
    set terms [measure::snr_estimate $inputs]

    list \
        ktc_v2 [dict get $terms ktc] \
        sigma2_h_v2 [dict get $terms sigma2_h] \
        folded_a2 [dict get $terms folded] \
        inband_a2 [dict get $terms inband] \
        sb_band_a2 [dict get $terms sb_band] \
        n_hold_a2 [dict get $terms n_hold] \
        snr_hold_db [dict get $terms snr_hold_db] \
        snr_sample_db [dict get $terms snr_sample_db]
}
