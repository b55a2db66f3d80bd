Zero-current start-up case that did not hold its state
======================================================

Seen
   The first zero-current case of the startup bench set the core's gates
   with .ic under uic. With the start-up injector's gate tied to nbias
   (a planted slip), the held bias still reached 20.4 uA at tt and
   29.7 uA at ff_hot (``signoff sim signoff/ppf_bias.toml startup
   --schematic``, schematic). The voltages at the first time point were
   not the .ic values (pbias 0.45 V instead of 1.2 V at tt).

Cause
   Under uic the .ic values did not reach nodes that only the kit's MOS
   models touch (those models are OSDI devices), and the run log gave no
   warning. Once
   the .ic values held, the gate slip was still not caught at two
   corners: with the injector off, the core leaves the zero-current
   state through leakage by itself, in 63 us at tt and 1.7 us at ff_hot
   (same bench, schematic).

Attempts
   - .ic under uic: values dropped, as above.
   - .ic without uic: the operating point holds the four gates and the
     rest of the bias settles around them (the start node at the supply),
     then the transient releases them. The ramped bias still starts from
     0 V at every node, because its supply is 0 V at the operating point.
   - The planted slip is now the injector's drain on vss, which holds
     nbias down while the start node is high and is caught at every
     corner.

Result
   Good bias, held case, schematic and extracted alike: 20.38, 13.51 and
   29.68 uA at tt, ss_cold and ff_hot (``signoff run
   signoff/ppf_bias.toml``, extracted). With the drain slip the held
   case reads 0.0021, 1.3e-6 and 0.083 uA (same run, fault copy).
