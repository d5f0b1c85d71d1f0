# Model block runs driven from ideal sources

The first model bench drove the core's switches in its read-path run from PWL sources at vdda
with 2 ns edges through 1 kOhm, as the core_step bench does. The model then missed the
transistor channel's mid-scale output by 3.0 mV at tt and 4.8 mV at ff_hot (limit 3 mV). Probing
both runs at the first dark read showed equal hold levels but a signal gate 0.9 mV apart, and a
precharge pedestal on that gate of -159 mV in the channel against -167 mV in the block run. The
switches' charge injection depends on the edges that drive them, and the channel's edges come
from kit buffers and the level shifters.

Every control of the CTIA and read-path runs now goes through a kit buffer and inverter at vddl
and a weicds_ls, with 0.3 ns edges at the input as the sequencer's bridge gives them. The dark
read still differs by 0.6 to 1.5 mV, which no block run explains yet (the CTIA's own dark drift
is 10 uV), but the mid-scale miss fell to 0.5 mV at tt, 1.3 mV at ss_cold and 1.8 mV at ff_hot
(`signoff sim signoff/weicds.toml model --corner C`, extracted core).
