# ==============================================================================
# __init__.py    Comparator trim procedure for the production tester
# ==============================================================================
from .procedure import (CODES, GarbledReadout, find_codes, TrimReport, TrimTarget, pick_code,
                        threshold_target_mv, trim)

__all__ = ["CODES", "GarbledReadout", "find_codes", "TrimReport", "TrimTarget", "pick_code",
           "threshold_target_mv", "trim"]
