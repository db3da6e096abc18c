"""Errors that carry one clear line for the person at the terminal."""


class InputError(Exception):
    """Bad input (a file missing, unreadable or malformed). Its message is one line, naming the file."""


class ToolError(Exception):
    """An EDA tool crashed, timed out or wrote nothing."""


class ToolTimeout(ToolError):
    """A tool ran past its time limit: the machine was too slow, not the input wrong. A grade that
    meets one reports the criterion as not graded (grade again), never as points lost."""

    def __init__(self, tool: str, seconds: float, what: str = ""):
        self.tool, self.seconds = tool, seconds
        super().__init__(what or f"{tool} timed out after {seconds:g} s")

    @property
    def where(self) -> str:
        """'magic after 120 s': what ran out of time, as a report names it."""
        return f"{self.tool} after {self.seconds:g} s"
