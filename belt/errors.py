"""One error type for every bad input: it names the file, line, column and cause."""


class BeltError(Exception):
    """An input error, printed as `file:line:col: error: message` (exit status 2)."""

    def __init__(self, message, file=None, line=None, col=None):
        super().__init__(message)
        self.message, self.file, self.line, self.col = message, file, line, col

    def __str__(self):
        where = [str(p) for p in (self.file, self.line, self.col) if p is not None]
        return (":".join(where) + ": " if where else "") + "error: " + self.message
