# The sequencer would not load from a path with capitals

In CI, which runs in a clone under a mktemp folder such as /tmp/tmp.0vxXz1kgOR, the model
bench's channel run printed "Unable to open input file" for the sequencer, with its path in
lower case. ngspice lower-cases the strings of a model card, so the d_cosim card's sim_args
named a folder that does not exist. Icarus then came up with no ports, d_cosim warned of 27/0
inputs and 11/0 outputs, and the run at ss_cold hung with both threads waiting, while tt and
ff_hot ended with failed measures.

The model bench now builds the sequencer into its run folder and names it there relative to
the run, and `make sim` links the built sequencer into its own folder the same way. signoff
does the same for the decks it runs. A model bench run into build/me/Model_SS met its row
(1.29 mV at ss_cold).
