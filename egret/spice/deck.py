import re
from pathlib import Path

DECKS = Path(__file__).resolve().parents[2] / "decks"
PLACEHOLDER = re.compile(r"@([A-Z_0-9]+)@")


class DeckError(ValueError):
    pass


def render(template: str, **values) -> str:
    path = DECKS / template
    if not path.exists():
        raise DeckError(f"{path}: deck template missing")
    text = path.read_text()
    wanted = set(PLACEHOLDER.findall(text))
    given = {name.upper() for name in values}
    if wanted - given:
        raise DeckError(f"{path}: no value for {', '.join(sorted(wanted - given))}")
    if given - wanted:
        raise DeckError(f"{path}: no placeholder for {', '.join(sorted(given - wanted))}")
    upper = {name.upper(): str(value) for name, value in values.items()}
    return PLACEHOLDER.sub(lambda match: upper[match.group(1)], text)


def si(value: float) -> str:
    return f"{value:.6e}"
