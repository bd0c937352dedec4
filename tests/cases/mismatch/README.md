These kit trees were written for the pytest tests and hold only the two files of the continuous models that bocrin.mismatch reads. Each models_fet.spice holds the parameter lines of sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8 and sky130_fd_pr__pfet_01v8_hvt as sky130A has them, up to their first model card.

| Tree | Difference from sky130A |
|---|---|
| scaled | the three sw_mm_vth0 matching constants are twice the kit's |
| factor | as scaled, with the nfet's width factor in delvto changed from (0.035*7/w+0.965) to (0.045*7/w+0.955) |
| garbled | as scaled, with the nfet's matching constant written 6.712e-O3 |
