# ----------------------------------------------------------------------------
# stage.py  outputs of a build step, moved into place on success
# ----------------------------------------------------------------------------
"""Views of one build step, held under temporary names until it passes."""

import glob
from pathlib import Path

SUFFIX = ".partial"


class StageError(RuntimeError):
    """A step that ended without writing every output it named."""


class Stage:
    """Targets of a step, and files that its failure makes stale.

    Used as a context manager: a clean exit moves every temporary file onto
    its target, and an exception removes the targets, the temporary files
    and every file matching a stale pattern before it propagates.
    """

    def __init__(self, targets=(), stale=()):
        self.targets = []
        self.stale = [str(pattern) for pattern in stale]
        for target in targets:
            self.add(target)

    def add(self, target):
        target = Path(target)
        if target not in self.targets:
            self.targets.append(target)
        return target

    def temporary(self, target):
        """Where the step writes a target until it passes."""
        target = Path(target)
        if target not in self.targets:
            raise StageError(f"{target} is not an output of this step")
        target.parent.mkdir(parents=True, exist_ok=True)
        return target.with_name(target.name + SUFFIX)

    def write(self, target, text):
        self.temporary(target).write_text(text)

    def commit(self):
        missing = [str(target) for target in self.targets if not self.temporary(target).is_file()]
        if missing:
            raise StageError(f"the step wrote no {', '.join(missing)}")
        for target in self.targets:
            self.temporary(target).replace(target)

    def discard(self):
        for target in self.targets:
            target.unlink(missing_ok=True)
            target.with_name(target.name + SUFFIX).unlink(missing_ok=True)
        for pattern in self.stale:
            for path in glob.glob(pattern):
                if Path(path).is_file():
                    Path(path).unlink()

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is None:
            try:
                self.commit()
            except BaseException:
                self.discard()
                raise
        else:
            self.discard()
        return False
