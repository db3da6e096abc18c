"""Errors that carry one clear line for the person at the terminal."""


class InputError(Exception):
    """Bad input (a file missing, unreadable or malformed). Its message is one line, naming the file."""


class ToolError(Exception):
    """An EDA tool crashed, timed out or wrote nothing."""
