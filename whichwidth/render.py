"""Rendering of sizes files"""

import os
import pathlib
import stat
import tempfile

import jinja2
import jinja2.meta

from . import sizes as sizes_file

COMMAND = "whichwidth size apf --write"


class RenderError(ValueError):
    """A template that cannot be rendered from the sizes."""


def environment(folder):
    found = jinja2.Environment(loader=jinja2.FileSystemLoader(str(folder)), undefined=jinja2.StrictUndefined,
                               keep_trailing_newline=True, autoescape=False)
    found.filters["size"] = number
    return found


def number(value):
    return sizes_file.number(float(value))


def asked(template_path):
    """Every name that a template reads."""
    path = pathlib.Path(template_path)
    if not path.is_file():
        raise RenderError(f"the template {path} is missing")
    try:
        return jinja2.meta.find_undeclared_variables(environment(path.parent).parse(path.read_text()))
    except jinja2.TemplateSyntaxError as error:
        raise RenderError(f"{path}, line {error.lineno}: {error.message}") from None


def check(template_path, produced):
    """Refuse a template that asks for a size that the solver does not produce."""
    missing = asked(template_path) - set(produced) - {"command", "block", "template"}
    if missing:
        raise RenderError(f"the template {template_path} asks for {', '.join(sorted(missing))}, which the sizer "
                          f"does not produce")


def shown(path, root):
    """A path as the project names it, from its root where it lies inside."""
    try:
        return pathlib.Path(path).resolve().relative_to(pathlib.Path(root).resolve()).as_posix()
    except ValueError:
        return pathlib.Path(path).name


def render(template_path, sizes, block_path, root=".", command=COMMAND):
    """The sizes file that a template gives, read back to be sure it is whole."""
    path = pathlib.Path(template_path)
    check(path, sizes)
    try:
        text = environment(path.parent).get_template(path.name).render(
            **sizes, command=command, block=shown(block_path, root), template=shown(path, root))
    except jinja2.TemplateError as error:
        raise RenderError(f"{path}: {error}") from None
    if "{{" in text or "{%" in text:
        raise RenderError(f"{path} left a placeholder unrendered")
    try:
        written = sizes_file.parse(text, f"the rendering of {path}")
    except sizes_file.SizesError as error:
        raise RenderError(str(error)) from None
    return text, written


def write(path, text):
    """Replace a file whole, so that a failed write leaves the old one.

    The file keeps the mode of the one that it replaces, and a new one takes 0644.
    """
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    try:
        mode = stat.S_IMODE(path.stat().st_mode)
    except FileNotFoundError:
        mode = 0o644

    # mkstemp opens its file as 0600, so the mode is set before the file takes the old one's place
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            os.fchmod(stream.fileno(), mode)
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        pathlib.Path(temporary).unlink(missing_ok=True)
        raise
