# The two-tone bench's copy of the top

To read the quad current on the extracted core, the two-tone bench now instantiates mlm_mixer_probed, a copy of the top with 0 V sources in IA and IB. Two readers of the bench's sections broke on it:
- The budget checks that the DUT line instantiates mlm_mixer, and stopped with "DUT line ... is not XDUT ... mlm_mixer" (`make test`).
- The datasheet's curves joined the bench's DUT section into their own decks, which do not define the copy, so ngspice stopped with "unknown subckt ... mlm_mixer_probed" (`make datasheet`).

Fix: the budget accepts the copy on the bench's DUT line, and `Stimulus.dut()` always hands back the line with mlm_mixer, which the budget's, the model's and the datasheet's decks define. The datasheet's decks take their DUT line from `Stimulus.dut()` too. tests/test_bench_top.py fails if the copy and ip/mixer.spice differ in anything but the two sources.
