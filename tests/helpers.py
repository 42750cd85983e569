"""Small helpers shared by the test modules (not tests themselves)."""
import shutil


def show_times(request, lines) -> None:
    """Print the timings at the end of a module, past pytest's output capture."""
    capman = request.config.pluginmanager.getplugin("capturemanager")
    with capman.global_and_fixture_disabled():
        print("".join(f"\ntiming {line}" for line in lines))


def path_without(tmp_path, gone: str) -> str:
    """A PATH folder with links to the sign-off tools other than `gone`."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for name in ("magic", "klayout", "netgen"):
        if name != gone and shutil.which(name):
            (folder / name).symlink_to(shutil.which(name))
    return str(folder)
