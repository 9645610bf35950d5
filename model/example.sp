cacao-tank model example, noise figure and S21 at 2.44 GHz
* run from the project's root after make model and make model-cards
.include build/model/cards/tt.spice

nlna rfin rfout 0 lna_model

* pads of 150 fF, which the model leaves out
cpad_in rfin 0 150f
cpad_out rfout 0 150f

* source and load noiseless, so that the noise figure is the standard one
vsource source 0 dc 0 ac 1
rsource source rfin 50 noisy=0
rload rfout 0 50 noisy=0

.control
pre_osdi build/model/lna.osdi
ac lin 1 2.44e9 2.44e9
let s21_db = db(2 * v(rfout) / v(source))
print s21_db
noise v(rfout) vsource lin 1 2.44e9 2.44e9
setplot noise1
let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
print nf_db
.endc
.end
