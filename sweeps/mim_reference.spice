* MIM mismatch of the libs.ref models
* The combined models give cap_mim_m3_1 0.47 %·um of mismatch and the models under libs.ref give
* 2.8 %·um. This later value of the combined models' coefficient replaces the first, so the same
* deck draws the weights with the libs.ref figure.
.param sw_mm_cmim = 2.8e-02
