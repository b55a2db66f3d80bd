Netlist and simulator slips
===========================

Kit models not found
   A standalone ngspice run loaded sky130 model libraries, because the
   kit's .spiceinit picks its OSDI files by $PDK, which is sky130A on these
   machines. Standalone runs now set PDK=ihp-sg13g2. signoff sets up its own
   runs and was not affected.

round() in a subcircuit expression
   Finger counts written as round(w/unit) stopped the netlist with
   "Undefined parameter [ng]", because ngspice's parameter expressions have
   no round(). They are written as floor(w/unit + 0.5).

Parameter named ln
   A parameter named ln in a scratch bias deck clashed with ngspice's
   logarithm and gave "Expression err". It was renamed.
