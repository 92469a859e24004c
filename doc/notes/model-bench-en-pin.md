# Model bench without the EN pin

Once the top level had its EN pin, the model bench stopped at every corner with "Too few
parameters for subcircuit type liavga". Its decks are written by `model/model_bench.py`,
not taken from `benches/fixture.inc`, so the change to the fixture did not reach them.

Fix: the transistor decks instantiate `liavga` with `en` and drive it high through 100 ohm,
as the fixture does.
