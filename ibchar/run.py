import concurrent.futures
import os
import shutil
import subprocess

from ibchar import CharacterisationError

SPICEINIT = "libs.tech/ngspice/.spiceinit"


def run_ngspice(folder, deck, kit):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    shutil.copyfile(kit / SPICEINIT, folder / ".spiceinit")

    # The kit's .spiceinit loads the OSDI models from $PDK_ROOT/$PDK, and $PDK may name another kit here
    environment = dict(os.environ, PDK=kit.name, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise CharacterisationError("ngspice not found on PATH")
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    if result.returncode != 0:
        raise CharacterisationError(f"{folder}: ngspice exited with {result.returncode} (see deck.log)")
    for line in log.splitlines():
        text = line.strip().lower()
        if text.startswith("error") and not text.startswith("error: measure"):
            raise CharacterisationError(f"{folder}: ngspice reported {line.strip()!r}")
    return log


def run_all(tasks, jobs):
    results = {}
    errors = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(task): key for key, task in tasks.items()}
        for future in concurrent.futures.as_completed(futures):
            try:
                results[futures[future]] = future.result()
            except CharacterisationError as error:
                errors.append(str(error))
    if errors:
        raise CharacterisationError("\n".join(sorted(errors)))
    return results
