# Longest-path compaction in x

import math
from dataclasses import dataclass

import networkx as nx

EPSILON = 1e-6
LEFT, RIGHT = "left", "right"


@dataclass
class Placement:
    xs: dict
    width: float
    sites: int
    graph: nx.DiGraph
    path: list


def snap_up(value, grid):
    return round(math.ceil(value / grid - EPSILON) * grid, 6)


def constrain(graph, first, second, weight, rule):
    """Add x(second) >= x(first) + weight, keeping the larger of two edges."""
    weight = round(weight, 6)
    if graph.has_edge(first, second) and graph[first][second]["weight"] >= weight:
        return
    graph.add_edge(first, second, weight=weight, rule=rule)


def build(cell, routing, template, rules):
    """Constraint graph over column places and the two cell sides."""
    value, name = rules.value, rules.name
    graph = nx.DiGraph()
    graph.add_node(LEFT)
    graph.add_node(RIGHT)
    licon = value("licon.size")
    end = licon / 2 + value("licon.diff_enclose")

    # space contacts from their gates, and gates across shared diffusion
    for kind, row in cell.rows.items():
        for index, net in enumerate(row.nets):
            if net and not row.contacted[index]:
                for side in (index - 1, index):
                    gate = 2 * side + 1
                    length = cell.devices[row.devices[side]].l
                    first, second = sorted((2 * index, gate))
                    constrain(graph, first, second, length / 2 + value("poly.spacing") / 2, name("poly.spacing"))
            if not net or not row.contacted[index]:
                continue
            place = 2 * index
            for side in (index - 1, index):
                if 0 <= side < len(row.devices) and row.devices[side]:
                    gate = 2 * side + 1
                    length = cell.devices[row.devices[side]].l
                    weight = licon / 2 + value("licon.space_gate") + length / 2
                    first, second = sorted((place, gate))
                    constrain(graph, first, second, weight, name("licon.space_gate"))

        # space diffusion chains apart and from the sides
        chains = _chains(row)
        for start, stop in chains:
            if not row.contacted[start] or not row.contacted[stop]:
                raise ValueError(f"{cell.name}: a diffusion chain in row {kind} ends without a contact")
            constrain(graph, LEFT, 2 * start, end + value("diff.spacing") / 2, name("diff.spacing"))
            constrain(graph, 2 * stop, RIGHT, end + value("diff.spacing") / 2, name("diff.spacing"))
        for (_, stop), (start, _) in zip(chains, chains[1:]):
            constrain(graph, 2 * stop, 2 * start, 2 * end + value("diff.spacing"), name("diff.spacing"))

    # space shapes on one layer in different columns
    spacing = {"li1": ("li.spacing", value("li.spacing")), "poly": ("poly.spacing", value("poly.spacing")),
               "met1": ("met1.spacing", value("met1.spacing"))}
    run_half = value("li.width") / 2
    features = routing.features
    for first in features:
        rule, space = spacing[first.layer]
        for rect in first.rects:
            constrain(graph, LEFT, first.place, rect.half + space / 2, name(rule))
            constrain(graph, first.place, RIGHT, rect.half + space / 2, name(rule))
        for second in features:
            if second.layer != first.layer or second.place <= first.place:
                continue
            same = first.layer in ("li1", "met1") and first.net == second.net
            for one in first.rects:
                for two in second.rects:
                    if same and not _notch(routing, first, second, one, two, run_half):
                        continue
                    if one.y0 < two.y1 + space - EPSILON and two.y0 < one.y1 + space - EPSILON:
                        constrain(graph, first.place, second.place, one.half + space + two.half, name(rule))

    # keep pad licons off the sides where the template asks
    if template.pad_to_side > 0:
        for place in routing.pads:
            weight = licon / 2 + template.pad_to_side
            constrain(graph, LEFT, place, weight, "template pad_to_side")
            constrain(graph, place, RIGHT, weight, "template pad_to_side")

    # keep every place in order
    places = sorted(node for node in graph.nodes if node not in (LEFT, RIGHT))
    for first, second in zip(places, places[1:]):
        constrain(graph, first, second, 0.0, "order")
    return graph


def _notch(routing, first, second, one, two, half):
    """Whether two li1 shapes of one net in different columns face each other beyond the runs that join them.

    Shapes of one net merge only where a run of that net crosses both columns, so
    elsewhere they face each other across a notch, which li.3 spaces like a gap
    between two nets."""
    if first.layer != "li1":
        return False
    low, high = max(one.y0, two.y0), min(one.y1, two.y1)
    if high <= low + EPSILON:
        return False
    for run in routing.trunks.get(first.net, []):
        if run.layer != "li1" or not run.first <= first.place <= run.last or not run.first <= second.place <= run.last:
            continue
        if run.y - half <= low + EPSILON and high <= run.y + half + EPSILON:
            return False
    return True


def _chains(row):
    """Runs of places joined by devices, as (first net index, last net index)."""
    chains, start = [], None
    for index, net in enumerate(row.nets):
        if not net:
            start = None
            continue
        if start is None:
            start = index
        if not (index < len(row.devices) and row.devices[index]):
            if index > start:
                chains.append((start, index))
            start = None
    return chains


def solve(graph, template):
    """Longest path from the left side, each x snapped up to the template's grid."""
    if not nx.is_directed_acyclic_graph(graph):
        raise ValueError("constraint graph has a cycle")
    xs, parent = {}, {}
    for node in nx.topological_sort(graph):
        best, via = 0.0, None
        for first in graph.predecessors(node):
            candidate = xs[first] + graph[first][node]["weight"]
            if candidate > best + EPSILON:
                best, via = candidate, first
        grid = template.grid if node != RIGHT else 0.005
        xs[node] = snap_up(best, grid) if node != LEFT else 0.0
        parent[node] = via

    # trace the edges that set the width
    path, node = [], RIGHT
    while parent.get(node) is not None:
        first = parent[node]
        path.append((first, node, graph[first][node]["rule"], graph[first][node]["weight"]))
        node = first
    path.reverse()

    sites = template.sites(xs[RIGHT])
    width = round(sites * template.site_width, 6)
    return Placement(xs={node: x for node, x in xs.items() if node not in (LEFT, RIGHT)}, width=width,
                     sites=sites, graph=graph, path=path)


def compact(cell, routing, template, rules):
    return solve(build(cell, routing, template, rules), template)
