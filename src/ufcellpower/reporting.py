import subprocess


def commit(root):
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True)
        if head.returncode != 0:
            return None
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True)
    except OSError:
        return None
    changed = status.returncode != 0 or bool(status.stdout.strip())
    return head.stdout.strip() + (" with uncommitted changes in the working tree" if changed else "")


def picoseconds(value):
    return f"{value * 1e12:.4g}"


def run_line(command, started, revision):
    text = f"`{command}` started {started}"
    return text + (f" at commit {revision}" if revision else " outside a git checkout")
