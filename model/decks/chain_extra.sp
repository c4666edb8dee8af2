* offset-loop low cutoff on the same sweep
let zt_low_edge = zt_dbohm - 3
meas ac f_low when zt_db=zt_low_edge rise=1
wrdata chain_zt.dat v(outp) v(outn)

* input-referred noise density
noise v(outp, outn) ipd dec 40 1e6 500e6
setplot noise1
wrdata chain_noise.dat inoise_spectrum
setplot noise2
let in_rms_sim_na = inoise_total * 1e9
print in_rms_sim_na

* output noise over the whole band, which the decision sees
noise v(outp, outn) ipd dec 40 1e4 1e12
setplot noise3
wrdata chain_onoise.dat onoise_spectrum
