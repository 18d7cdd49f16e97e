"""Constraint graph and longest-path search in x."""

import networkx as nx

LEFT = "left"


class CompactError(Exception):
    pass


class ConstraintGraph:
    """Arc u -> v with weight w means x(v) >= x(u) + w."""

    def __init__(self):
        self.graph = nx.DiGraph()
        self.graph.add_node(LEFT)
        self.holder = {}

    def arc(self, source, target, weight, why=""):
        weight = round(weight, 6)
        if self.graph.has_edge(source, target):
            if weight <= self.graph[source][target]["weight"]:
                return
        self.graph.add_edge(source, target, weight=weight, why=why)

    def lower_bound(self, node, value, why="lower bound"):
        self.arc(LEFT, node, value, why)

    def solve(self):
        """Least legal x of every node: the longest path from the left boundary, in one pass."""
        try:
            order = list(nx.topological_sort(self.graph))
        except nx.NetworkXUnfeasible:
            cycle = nx.find_cycle(self.graph)
            whys = [self.graph[u][v]["why"] for u, v, *rest in cycle]
            raise CompactError(f"constraint graph has a cycle between {whys[0]} and {whys[-1]}") from None
        position = {node: float("-inf") for node in order}
        position[LEFT] = 0.0
        self.holder = {}
        for node in order:
            if position[node] == float("-inf"):
                position[node] = 0.0
            for target in self.graph.successors(node):
                candidate = position[node] + self.graph[node][target]["weight"]
                if candidate > position[target] + 1e-9:
                    position[target] = candidate
                    self.holder[target] = node
        return {node: round(value, 6) for node, value in position.items()}

    def binding_path(self, node):
        """The arcs of the last solve that hold a node at its x, from the left boundary on,
        as (target, why, weight): the first of the longest paths that reach it."""
        path = []
        while node in self.holder:
            source = self.holder[node]
            arc = self.graph[source][node]
            path.append((node, arc["why"], arc["weight"]))
            node = source
        return path[::-1]
