"""Reference level terms of the model at the six codes."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import model, whole  # noqa: E402


def main():
    settings = whole.environment()
    run_dir = Path(settings["SIGNOFF_DIR"])
    print(f"levels: codes {list(model.CODES)} at {settings['SIGNOFF_CORNER']}, "
          f"{model.WORKERS} runs side by side", flush=True)
    with ThreadPoolExecutor(max_workers=model.WORKERS) as pool:
        runs = list(pool.map(lambda code: model.level_run(settings, run_dir / f"level_{code}", code),
                             model.CODES))
    terms = [found for found, _ in runs]
    edge_ns, bow, shift, buffer_v, buffer_gain = model.level_fit(terms)
    print(f"levels: {sum(cpu for _, cpu in runs):.1f} s of CPU")
    print(f"edge_ps = {edge_ns * 1e3:.3f}")
    print(f"bow_mv = {bow * 1e3:.4f}")
    print(f"shift_mv = {shift * 1e3:.4f}")
    print(f"buffer_mv = {buffer_v * 1e3:.4f}")
    print(f"buffer_gain = {buffer_gain:.4e}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (whole.SimulationError, ValueError, OSError) as error:
        print(f"levels: {error}")
        sys.exit(1)
