# ==========================================================================
# __init__.py    Sizing study of the evaluation network
# ==========================================================================


class StudyError(RuntimeError):
    pass
