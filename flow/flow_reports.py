"""flow_reports.py: the figures of jujora_digital's run through the stock OpenROAD flow, read from
the flow's own reports under its work folder (flow/run.sh runs the flow, then this).

    python3 flow/flow_reports.py WORK DESIGN     (WORK: build/flow; DESIGN: jujora_digital)

Prints, as the `flow` bench's figures:
    violations = N         the detailed router's violations left at its end and the nets that
                           break an antenna rule (the route step's metrics, checked against the
                           router's own report), plus every item of the flow's KLayout DRC
                           (reports/.../6_drc.lyrdb)
    setup_slack_ns = X     the worst setup slack of the final timing, in ns
    hold_slack_ns = Y      the worst hold slack of the final timing, in ns
The final timing is the flow's 6_finish.rpt: its `report_checks -path_delay max` and `min`
sections, whose paths OpenSTA takes from every corner loaded (the flow's slow and fast corners,
which the report must name) with the SDC's 5 % derate (which the final SDC must carry); the
worst slack is the least over the paths of all the section's groups. A report, section or metric that is missing, or a line that
reads as a figure but does not parse, fails (exit 1) and prints no figure.
"""

import json
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")
RULE = "=" * 20
SLACK = re.compile(r"^\s*(\S+)\s+slack\s+\((MET|VIOLATED)\)\s*$")


class BadReport(Exception):
    """A report that is missing, incomplete or unparsed."""


def read(path):
    try:
        with open(path, encoding="utf-8") as f:
            return f.read()
    except OSError as error:
        raise BadReport(f"{path}: {error.strerror}") from None


def sections(text):
    """{title: body} of a report written by the flow's report_metrics: each section is a line of
    '=', its title, a line of '-', then its body up to the next line of '='."""
    lines = text.splitlines()
    found = {}
    i = 0
    while i < len(lines):
        if lines[i].startswith(RULE) and i + 2 < len(lines) and lines[i + 2].startswith("-" * 20):
            title = lines[i + 1].strip()
            j = i + 3
            while j < len(lines) and not lines[j].startswith(RULE):
                j += 1
            if title in found:
                raise BadReport(f"section '{title}' given twice")
            found[title] = "\n".join(lines[i + 3:j])
            i = j
        else:
            i += 1
    return found


def worst_slack(body, title):
    """The least slack over the paths of one report_checks section, in ns."""
    slacks = []
    for line in body.splitlines():
        if "slack (" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise BadReport(f"'{title}': an unparsed slack line: {line.strip()!r}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise BadReport(f"'{title}': not a number: {line.strip()!r}") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise BadReport(f"'{title}': not a finite slack: {line.strip()!r}")
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise BadReport(f"'{title}': slack and verdict disagree: {line.strip()!r}")
        slacks.append(value)
    if not slacks:
        raise BadReport(f"'{title}': no path with a slack")
    return min(slacks)


def final_timing(text):
    """(setup, hold) worst slack in ns from the flow's 6_finish.rpt."""
    found = sections(text)
    for corner in CORNERS:
        if not re.search(rf"^Corner: {corner}\s*$", text, re.M):
            raise BadReport(f"the final report names no '{corner}' corner: the flow did not time it")
    result = []
    for kind in ("max", "min"):
        title = f"finish report_checks -path_delay {kind}"
        if title not in found:
            raise BadReport(f"no section '{title}' in the final report")
        result.append(worst_slack(found[title], title))
    return tuple(result)


def derated(sdc_text):
    """The final SDC must carry the 5 % derate, early and late: else the slacks are not the
    row's. Returns (early, late)."""
    found = {}
    for kind, value in re.findall(r"^set_timing_derate\s+-(early|late)\s+(\S+)\s*$", sdc_text,
                                  re.M):
        try:
            found[kind] = float(value)
        except ValueError:
            raise BadReport(f"the final SDC's {kind} derate is not a number: {value!r}") from None
    if "early" not in found or "late" not in found:
        raise BadReport("the final SDC has no early and late derate")
    if found["early"] > 0.95 or found["late"] < 1.05:
        raise BadReport(f"the final SDC derates by {found['early']} and {found['late']}, "
                        "less than 5 %")
    return found["early"], found["late"]


def drc_items(text, design):
    """{rule: count} of the items of a KLayout report database (.lyrdb) of the design."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise BadReport(f"the DRC report does not parse: {error}") from None
    if root.tag != "report-database":
        raise BadReport(f"the DRC report is a '{root.tag}', not a report database")
    if (root.findtext("top-cell") or "").strip() != design:
        raise BadReport(f"the DRC report is not of {design}")
    items = root.find("items")
    if items is None:
        raise BadReport("the DRC report has no items list")
    counts = {}
    for item in items.findall("item"):
        category = item.findtext("category")
        if not category:
            raise BadReport("a DRC item with no rule")
        rule = category.strip().strip("'")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def metric(metrics, key):
    if key not in metrics:
        raise BadReport(f"no metric {key} in the route step's metrics")
    value = metrics[key]
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise BadReport(f"metric {key} is {value!r}, not a count")
    return value


def route_violations(metrics_text, drc_report_text):
    """(router violations, antenna nets) after detailed routing; the router's count must agree
    with the violations its own report lists."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise BadReport(f"the route step's metrics do not parse: {error}") from None
    if not isinstance(metrics, dict):
        raise BadReport("the route step's metrics are not a table")
    router = metric(metrics, "detailedroute__route__drc_errors")
    antenna = metric(metrics, "detailedroute__antenna__violating__nets")
    listed = len(re.findall(r"^\s*violation type:", drc_report_text, re.M))
    if listed != router:
        raise BadReport(f"the router counts {router} violations and its report lists {listed}")
    return router, antenna


def figures(work, design, platform="ihp-sg13g2", variant="base"):
    reports = os.path.join(work, "reports", platform, design, variant)
    logs = os.path.join(work, "logs", platform, design, variant)
    results = os.path.join(work, "results", platform, design, variant)
    router, antenna = route_violations(read(os.path.join(logs, "5_2_route.json")),
                                       read(os.path.join(reports, "5_route_drc.rpt")))
    drc = drc_items(read(os.path.join(reports, "6_drc.lyrdb")), design)
    derated(read(os.path.join(results, "6_final.sdc")))
    setup, hold = final_timing(read(os.path.join(reports, "6_finish.rpt")))
    return {"router": router, "antenna": antenna, "drc": drc, "setup": setup, "hold": hold}


def main(argv):
    if len(argv) != 3:
        print("usage: python3 flow/flow_reports.py WORK DESIGN", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1], argv[2])
    except BadReport as error:
        print(f"flow_reports: {error}", file=sys.stderr)
        return 1
    drc_total = sum(found["drc"].values())
    rules = ", ".join(f"{rule} {n}" for rule, n in sorted(found["drc"].items())) or "none"
    print(f"flow_reports: router {found['router']}, antenna nets {found['antenna']}, "
          f"DRC {drc_total} ({rules})", file=sys.stderr)
    print(f"violations = {found['router'] + found['antenna'] + drc_total}")
    print(f"setup_slack_ns = {found['setup']:.3f}")
    print(f"hold_slack_ns = {found['hold']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
