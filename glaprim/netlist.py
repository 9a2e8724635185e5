from pathlib import Path

import jinja2

TEMPLATE_DIRS = [Path(__file__).parent / "templates"]


def environment(extra_dirs=()):
    loader = jinja2.FileSystemLoader([str(d) for d in list(extra_dirs) + TEMPLATE_DIRS])
    return jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def render(template, **values):
    path = Path(template)
    if path.suffix == ".j2" and path.parent != Path("."):
        env = environment([path.parent])
        return env.get_template(path.name).render(**values)
    return environment().get_template(template).render(**values)


def um(value):
    """A length in um as SPICE text."""
    return f"{value:.4g}u"
