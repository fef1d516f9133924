"""Cell generator for the iglatchslice latch register bank on SKY130."""

UNIT_UM = 0.005          # Magic internal unit at magscale 1 2


class GeneratorError(Exception):
    """A failure that names the cell, the step and, for a solver, the solver."""

    def __init__(self, message, cell=None, step=None, solver=None):
        self.cell = cell
        self.step = step
        self.solver = solver
        where = [part for part in (cell, step, solver) if part]
        super().__init__(("%s: " % " / ".join(where) if where else "") + message)
