.subckt passive_only a b
XW1 a b cparasitic c=10f
.ends passive_only
