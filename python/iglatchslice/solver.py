from ortools.sat.python import cp_model

from . import GeneratorError

CONFLICT_LIMIT = 200000
DETERMINISTIC_LIMIT = 20.0      # CP-SAT's deterministic time units, not seconds


class Infeasible(GeneratorError):
    """An infeasible model; core names the assumptions that CP-SAT found sufficient."""

    def __init__(self, message, core=(), **where):
        super().__init__(message, **where)
        self.core = list(core)


def solve(model, cell, step, conflicts=CONFLICT_LIMIT, deterministic=DETERMINISTIC_LIMIT,
          assumptions=None):
    """Solve to proven optimality with one worker, a fixed seed and count limits.

    assumptions maps literals to names; an infeasible model then names the
    ones in CP-SAT's sufficient assumptions.
    """
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = 1
    solver.parameters.max_number_of_conflicts = conflicts
    solver.parameters.max_deterministic_time = deterministic
    if assumptions:
        model.ClearAssumptions()
        model.AddAssumptions(list(assumptions))
    status = solver.Solve(model)
    if status == cp_model.OPTIMAL:
        return solver
    if status == cp_model.INFEASIBLE:
        core = []
        if assumptions:
            by_index = {literal.Index(): name for literal, name in assumptions.items()}
            core = sorted({by_index[i] for i in solver.SufficientAssumptionsForInfeasibility()
                           if i in by_index})
        message = "the model is infeasible"
        if core:
            message += "; its sufficient assumptions are %s" % ", ".join(core)
        raise Infeasible(message, core, cell=cell, step=step, solver="CP-SAT")
    # UNKNOWN is also what a count limit gives when it stops the search before any solution
    limited = (solver.num_conflicts >= conflicts
               or solver.deterministic_time >= deterministic)
    if status == cp_model.FEASIBLE or (status == cp_model.UNKNOWN and limited):
        raise GeneratorError("a count limit was hit before optimality was proved "
                             "(%d conflicts, %.1f deterministic units)"
                             % (solver.num_conflicts, solver.deterministic_time),
                             cell=cell, step=step, solver="CP-SAT")
    raise GeneratorError("status %s" % solver.StatusName(status), cell=cell, step=step,
                         solver="CP-SAT")
