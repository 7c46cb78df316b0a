import os
import sys
from pathlib import Path


class PostError(RuntimeError):
    pass


def run(name, figures, errors=()):
    """A post script as signoff runs it: figures(folder, log text) from the run folder, printed as 'name = value'.

    Any error of the given kinds ends the script with status 1 and nothing printed on stdout."""
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        log = folder / "run.log"
        if not log.is_file():
            raise PostError(f"{log} is missing")
        lines = [f"{key} = {value:.6g}" for key, value in figures(folder, log.read_text())]
    except (PostError, *errors) as error:
        print(f"boxtune post {name}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
