import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.plant import Plant, provisional_plant  # noqa: E402

CORNERS = ("tt", "ss", "ff")


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        path = folder / f"plant_{corner}.toml"
        provisional_plant(corner).to_toml(path)
        first, rest = path.read_text().split("\n", 1)
        path.write_text(f"# written by make plant-cases; {first.lstrip('# ')}\n{rest}")

        # the file must read back as the plant it came from
        if Plant.from_toml(path) != provisional_plant(corner):
            raise SystemExit(f"{path} does not read back")


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else ROOT / "tests" / "cases")
