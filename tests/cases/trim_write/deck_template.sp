title line of a test deck
.include $ROOT/cells/ppf.spice
.param code=27 fr=4meg
v1 a 0 {code}
.control
tran 1n 10n
.endc
.end
