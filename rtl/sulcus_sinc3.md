# Sinc3 decimator

`sulcus_sinc3` filters the modulator's bit stream with a third-order sinc and decimates it by 16. Three integrators run at the modulator clock (96 MHz) and three combs run once every 16 clocks. The integrators and comb delays are 13 bits wide and wrap, which is exact because a sinc3 sum of 16-sample boxes lies between 0 and 4096. The output word is that sum minus 2048, so it reads -2048 for a stream of zeros and +2048 for a stream of ones. Its mean is 2048 times the mean of the stream taken as ±1.

## Ports

| port | direction | width | function |
| --- | --- | --- | --- |
| `clk` | in | 1 | modulator clock, 96 MHz (10.417 ns) |
| `rst` | in | 1 | synchronous reset, active high |
| `dout` | in | 1 | modulator bit, 1 for +FS and 0 for -FS |
| `word` | out | 13 | sinc3 sum minus 2048, two's complement |
| `valid` | out | 1 | high for one clock when `word` is new |

## Timing

Count the rising edges of `clk` from 0, starting with the first edge at which `rst` is low. `dout` is sampled at every edge. After edge 16m + 15, `valid` is high for one clock and `word` holds word m, which is the sinc3 sum of the 46 bits sampled at edges 16m - 33 to 16m + 12, minus 2048. The combs therefore see a bit 3 clocks after it is sampled. The first word comes after edge 15, and the first three words include the zeros that reset leaves in the integrators, so they are partial sums. From word 3 on, every word is a full sinc3 sum.

`word` holds its value between strobes.

## Reset

`rst` must be held high for at least one rising edge of `clk`. It clears the integrators, the comb delays, the phase counter, `word` and `valid`, so no output bit is unknown after the first edge in reset, whatever `dout` is meanwhile.

## Verification

You run the testbenches in Icarus with `make decimator`. It runs two benches and prints their counts.

| figure | bench | limit |
| --- | --- | --- |
| `decimator.failures` | cocotb testbench `benches/decimator/test_sinc3.py`: streams from the ideal wide-range loop at DC levels from -0.98 to +0.98 FS and at a sine, plus all ones and all zeros, each 256 words long, compared word by word with `benches/decimator/sinc3_reference.py` | 0 tests |
| `decimator.unknown_outputs` | reset test `benches/decimator/sinc3_reset_tb.sv`: reset held for 4 clocks with `dout` unknown, then 640 clocks of a pseudo-random stream, counting every output bit that is x or z half a clock after each edge | 0 bits |

`make flow` takes the decimator through the stock OpenROAD flow on sg13g2_stdcell at a 10.417 ns clock, timed at the slow and fast Liberty corners with a 5% derate. The configuration is in `benches/decimator/`. It reports the period, the worst setup and hold slack of the routed design over both corners, and the detailed router's violations. The flow runs in `build/flow/` (or in `$SIGNOFF_DIR`) and starts afresh each time.
