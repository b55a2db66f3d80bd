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

Probe of a node that moved
   Once stage 3 became a flat netlist, the stage bench still saved
   v(xs3.x0.xi.np) and every run stopped with "RHS invalid". It probes
   xs3.nip now.

Probes on an extracted stage
   The headroom bench saves Vds and Vdsat of stage 3's devices by their
   schematic names. The extracted netlist renumbers devices, so the bench
   stopped with "no such vector" once stage 3 had its layout key. It now
   lives in design/crossings.toml and always runs with --schematic.

Trim search after the code default moved
   Once the decks took their default code from benches/trim_code.inc, the
   trim search stopped at once with "expected one .param line with code=",
   because it set the code by rewriting that line of the deck. It now
   appends its code after the deck's body, where ngspice takes the last
   definition, as signoff does for its own parameters.
