from ortools.sat.python import cp_model

from . import GeneratorError

CONFLICT_LIMIT = 200000
DETERMINISTIC_LIMIT = 20.0      # CP-SAT's deterministic time units, not seconds


def solve(model, cell, step, conflicts=CONFLICT_LIMIT, deterministic=DETERMINISTIC_LIMIT):
    """Solve to proven optimality with one worker, a fixed seed and count limits."""
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = 1
    solver.parameters.max_number_of_conflicts = conflicts
    solver.parameters.max_deterministic_time = deterministic
    status = solver.Solve(model)
    if status == cp_model.OPTIMAL:
        return solver
    if status == cp_model.INFEASIBLE:
        raise GeneratorError("the model is infeasible", cell=cell, step=step, solver="CP-SAT")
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
