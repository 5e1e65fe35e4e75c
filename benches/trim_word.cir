* Nominal trim word: the word that the trim procedure picks for the nominal circuit at 1.8 V, 27 C.
.param trim_word=-2
