* Conversion words, generated; do not edit
* Written by: trim/trim.py ratios build/words/ratio/spec/ratio/tt/run.log --include benches/conversion_words.inc --run 'signoff sim sweeps/design.toml ratio --corner tt'
* From: signoff sim sweeps/design.toml ratio --corner tt
* Ratio 0.645621 at 0 C and 0.795341 at 70 C, 12-bit codes 2644 and 3258
* gain_word = 14943, offset_word = -4823
.param word_gain=466.96875
.param word_offset=-301.4375
