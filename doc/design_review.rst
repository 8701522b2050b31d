Second review of the plan
=========================

Three cases were raised by reading the plan and the specification. Each held for the plan as written. None could be simulated here, because the parts they concern are not built yet. The rule each one sets is written below and stands on signoff/pending until its part is built.

Core cells at added temperatures
--------------------------------

The plan characterises only the pads at the temperatures the kit's Liberty headers lack, and times the core cells there with the kit's core Liberty, which has no table at that temperature. OpenSTA would then take a core table from another temperature while ngspice runs at the right one, and the 10% path gate is loose enough to hide a badly wrong core arc beside a 2.8 ns pad.

Rule: the four driving core cells and the receiving core cell are characterised from the project's own ngspice runs at every corner the kit's core Liberty lacks, and held to signoff's arcs check there. Pending row: ``release2:core_cells_added_temperatures``.

Wire resistance at temperature
------------------------------

The line description held one mean r for each segment with no temperature coefficient, so a corner at 125 C or -40 C moved only the transistors. Metal resistance moves by roughly 0.4% per kelvin, far outside a 15% spread bound, and the SPEF, the reduced net and the full net would all agree on the wrong value.

The line reader now takes ``tnom``, ``tc1`` and ``tc2`` on each segment and gives r and its sigma at any temperature. A segment without them is refused at every temperature instead of keeping its reference r. The Temperature unit tests cover the scaling and the refusals. Taking the coefficients from the kit's metal data and using r at the corner's temperature in the SPEF, the engine's runs and the decks come with Release 2's corners. Pending row: ``release2:wire_temperature``.

Wire resistance in a SPEF
-------------------------

The planned read-back row checks only each net's total capacitance. A SPEF whose resistances are a thousand times too small, or written at the mean where a corner is asked for, would pass it and the path gate alike, because wire delay is a small part of a pad path and is not gated.

Rule: each net's resistance and capacitance, read back from OpenSTA, are gated against the line's values at that corner, and one wire delay per corner is gated against ngspice tightly enough to catch a factor of 2. Pending rows: ``release2:spef_resistance_readback`` and ``release2:wire_delay_against_ngspice``.
