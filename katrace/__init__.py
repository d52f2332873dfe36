# ------------------------------------------------------------------------------
# __init__.py  katrace package
# ------------------------------------------------------------------------------


class KatraceError(Exception):
    """A fault in an input or a run that stops the job."""
