title
.param code=27
.control
tran 1n 2n
.endc
