"""The commit that a report's runs were made on."""

import subprocess


def name(root):
    try:
        described = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root,
                                   capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    if described.endswith("-dirty"):
        return f"commit {described[:-6]} with uncommitted changes to tracked files"
    return f"commit {described}"
