"""Errors a user sees. The CLI prints the message as one line and exits with the kind's code; no
traceback. The codes (README, "Exit codes"):

    1 any other refusal          5 WR-TP did not converge       8 an output or run folder not writable
    2 the spec (file, syntax,    6 an EDA tool failed or warned 9 a bad option or environment value
      a field, a name)           7 a tool missing from PATH     130 interrupted (Ctrl-C), 143 terminated
    3 the kit (nokit: ...)
    4 ngspice failed, or a measure (names the deck)
"""


class PartivoltError(Exception):
    """Base of every error the tool reports to the user."""
    exit_code = 1


class NoKit(PartivoltError):
    """The process kit, or a file of it that the tool needs, is not on this machine."""
    exit_code = 3

    def __init__(self, what):
        super().__init__(f"nokit: {what}")


class SpecError(PartivoltError):
    """The spec file or a name in it (corner, RC corner) is wrong."""
    exit_code = 2


class SimulationError(PartivoltError):
    """ngspice failed or a measurement did not come out; names the deck."""
    exit_code = 4


class ConvergenceError(PartivoltError):
    """Waveform relaxation did not converge within its iteration limit."""
    exit_code = 5


class ToolError(PartivoltError):
    """Magic, KLayout, Netgen, OpenSTA or Yosys failed or warned."""
    exit_code = 6


class MissingTool(PartivoltError):
    """Tools the asked job runs are not on PATH (all of them named at once)."""
    exit_code = 7

    def __init__(self, names, job=None):
        needs = f" ({job} needs them)" if job else ""
        super().__init__(f"missing tool: {', '.join(names)} not on PATH{needs}")


class NotWritable(PartivoltError):
    """A folder the run must write (its run folder, its output folder) cannot be written."""
    exit_code = 8


class UsageError(PartivoltError):
    """A bad command-line option or environment variable (PARTIVOLT_JOBS, ...)."""
    exit_code = 9


class Interrupted(KeyboardInterrupt):
    """A child process was stopped, or not started, because the run is being interrupted."""
