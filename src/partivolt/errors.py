"""Errors a user sees. The CLI prints the message and exits non-zero; no traceback."""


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
