"""jinja2 templates of the package"""

import jinja2

ENVIRONMENT = jinja2.Environment(
    loader=jinja2.PackageLoader("skitile", "templates"),
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
    undefined=jinja2.StrictUndefined,
)


def render(template, **values):
    return ENVIRONMENT.get_template(template).render(**values)
