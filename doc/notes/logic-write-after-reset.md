# Logic bench: a DIV write right after reset was lost

The first run of the logic bench (`build/venv/bin/python benches/logic.py --parameters FOLDER`, hq_ctrl in Icarus against the model, with the parameter sets that `tests/logic/development.py` types in from the block notes) locked every cold start at N = 10, whatever N the case had written. The bench wrote DIV on the first reference cycle after rst_n rose. The reference domain leaves reset through a two-flop synchroniser, so that write arrived while every reference-domain register was still held in reset, and it was dropped without setting err.

Fix: the bench (`hq.cosim.Harness.reset`) waits three reference cycles after the release before it writes, and the register section of the control logic page states that writes are taken from the third reference cycle after reset. The synchroniser stays, because it releases every reference-domain register on the same edge.
