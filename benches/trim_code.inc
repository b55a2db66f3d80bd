* pole trim code on trim0 to trim4, set by the deck's .param code
* The default is ppf_trim's reset code (RESET_CODE in rtl/ppf_trim.sv), the untrimmed poles.
.param code=17
etrim0 trim0 0 vdd 0 {code - 2*floor(code/2)}
etrim1 trim1 0 vdd 0 {floor(code/2) - 2*floor(code/4)}
etrim2 trim2 0 vdd 0 {floor(code/4) - 2*floor(code/8)}
etrim3 trim3 0 vdd 0 {floor(code/8) - 2*floor(code/16)}
etrim4 trim4 0 vdd 0 {floor(code/16) - 2*floor(code/32)}

* high-rejection mode bit, set by the deck's .param mode; ppf_trim resets it to the default mode (0)
.param mode=0
emode mode 0 vdd 0 {mode}
