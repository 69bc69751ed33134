import time
from itertools import combinations

from ortools.sat.python import cp_model
from pysat.solvers import Cadical195

from kuplace.router.catalogue import RouterError
from kuplace.shapes import CONDUCTORS, Index, connected
from kuplace.rules.functions import ENCLOSURES, REGISTRY, Exclusive, Forbid, NeedsAny

# limits by count, never by seconds
SAT_CONFLICTS = 500_000
CP_CONFLICTS = 200_000
CP_WORK = 60.0
SEED = 1


class Unknown(RouterError):
    pass


def decide(cell, clauses, variables, conflicts=SAT_CONFLICTS):
    """True or False from Cadical195 under a conflict budget; an exhausted budget raises Unknown."""
    begin = time.process_time()
    with Cadical195(bootstrap_with=clauses) as solver:
        solver.conf_budget(conflicts)
        answer = solver.solve_limited()
        stats = solver.accum_stats()
        found = solver.get_model() if answer else None
    report = {"variables": variables, "clauses": len(clauses), "conflicts": stats.get("conflicts", 0),
              "cpu_s": round(time.process_time() - begin, 3),
              "answer": {True: "routable", False: "unroutable", None: "unknown"}[answer]}
    # solve_limited gives None when the budget runs out, which must never read as unroutable
    if answer is None:
        raise Unknown(f"{cell}: routability undecided within {conflicts} conflicts")
    report["model"] = found
    return answer, report


def rule_values(name, rules):
    if name in ENCLOSURES:
        _, _, side, end = ENCLOSURES[name]
        return {side: rules[side], end: rules[end]}
    return rules[name]


def rule_constraints(shapes, rules, names=None):
    found = []
    for name in names or REGISTRY:
        rule = REGISTRY[name]
        value = rule_values(name, rules)
        for group in rule.query(shapes, value):
            found += rule.check(group, value)
    return found


class Cnf:
    """Clauses, at-most-one groups and flow balances over one set of literals.

    The SAT check reads them all as clauses; CP-SAT takes the groups and
    balances as its own constraints, which its relaxation can use.
    """

    def __init__(self):
        self.count = 0
        self.clauses = []
        self.groups = []
        self.balances = []
        self.defined = {}
        self.true = self.new()
        self.clauses.append([self.true])

    def new(self):
        self.count += 1
        return self.count

    def add(self, clause):
        if self.true in clause:
            return
        clause = [literal for literal in clause if literal != -self.true]
        if not clause:
            raise RouterError("an empty clause: fixed shapes break a constraint")
        self.clauses.append(clause)

    def any_of(self, literals):
        """A literal that holds exactly when one of the literals holds."""
        literals = [literal for literal in literals if literal != -self.true]
        if self.true in literals:
            return self.true
        if not literals:
            return -self.true
        if len(literals) == 1:
            return literals[0]
        key = ("or",) + tuple(sorted(set(literals)))
        if key not in self.defined:
            result = self.new()
            self.clauses.append([-result] + list(literals))
            for literal in literals:
                self.clauses.append([result, -literal])
            self.defined[key] = result
        return self.defined[key]

    def all_of(self, literals):
        """A literal that holds exactly when every one of the literals holds."""
        return -self.any_of([-literal for literal in literals])

    def at_most_one(self, literals):
        literals = [literal for literal in literals if literal != -self.true]
        if len(literals) > 1:
            self.groups.append(literals)

    def balance(self, into, out):
        """As many of the literals into a node hold as out of it, at most one each."""
        self.at_most_one(into)
        self.at_most_one(out)
        self.balances.append((list(into), list(out)))

    def encoded(self):
        """Every constraint as clauses, with the counters' variables after the model's own."""
        clauses = list(self.clauses)
        count = self.count
        for literals in self.groups:
            if len(literals) <= 5:
                clauses += [[-first, -second] for first, second in combinations(literals, 2)]
                continue
            # sequential counter
            previous = literals[0]
            for literal in literals[1:-1]:
                count += 1
                clauses += [[-previous, count], [-literal, count], [-previous, -literal]]
                previous = count
            clauses.append([-previous, -literals[-1]])
        for into, out in self.balances:
            clauses += [[-flow] + out for flow in into]
            clauses += [[-flow] + into for flow in out]
        return clauses, count


class Model:
    """Routing of one cell at one width as clauses over placement, shape, net and flow literals."""

    def __init__(self, cell, frame, shapes, rules, names=None):
        self.cell = cell
        self.frame = frame
        self.nets = frame.terminals
        self.present = frame.present
        self.shapes = {shape.name: shape for shape in list(frame.fixed) + list(shapes)}
        if len(self.shapes) != len(frame.fixed) + len(shapes):
            raise RouterError(f"{cell}: two shapes share a name")
        self.cnf = frame.places.cnf
        self.net_of = {}
        self.active = {}
        self.flows = 0
        self.build_shapes()
        self.build_contacts()
        self.build_rules(rules, names)
        self.build_flow()

    # literals
    def literal(self, shape, net):
        if shape.fixed:
            if net not in shape.nets:
                return -self.cnf.true
            return self.present.get(shape.name, self.cnf.true)
        return self.net_of.get((shape.name, net), -self.cnf.true)

    def on(self, shape):
        if shape.fixed:
            return self.present.get(shape.name, self.cnf.true)
        return self.active[shape.name]

    def always(self, shape):
        return shape.fixed and shape.name not in self.present

    def build_shapes(self):
        routed = set(self.nets)
        for shape in self.shapes.values():
            if shape.fixed:
                continue
            active = self.cnf.new()
            self.active[shape.name] = active
            choices = []
            for net in shape.nets:
                if net in routed:
                    variable = self.cnf.new()
                    self.net_of[(shape.name, net)] = variable
                    choices.append(variable)
                    self.cnf.add([-variable, active])
            self.cnf.add([-active] + choices)
            self.cnf.at_most_one(choices)

        groups = {}
        for shape in self.shapes.values():
            if shape.group and shape.kind == "stack":
                groups.setdefault(shape.group, []).append(self.active[shape.name])
        for members in groups.values():
            self.cnf.at_most_one(members)

        # shapes that only some placements allow
        for (name, net), literals in sorted(self.frame.requires.items(), key=str):
            if net is None:
                condition = self.active[name]
            elif (name, net) in self.net_of:
                condition = self.net_of[(name, net)]
            else:
                continue
            for literal in literals:
                self.cnf.add([-condition, literal])

    def conductors(self, shape):
        return [layer for layer in CONDUCTORS if shape.on(layer)]

    def build_contacts(self):
        """Shapes that touch carry one net: a short is refused apart from every spacing rule."""
        self.links = []
        drawn = [shape for shape in self.shapes.values() if self.conductors(shape) and (shape.nets or not shape.fixed)]
        order = {shape.name: number for number, shape in enumerate(drawn)}
        touching = set()
        for layer in CONDUCTORS:
            for first, second in Index(drawn, layer).pairs():
                if connected(first, second, layer):
                    touching.add((order[first.name], order[second.name]))
        for first, second in ((drawn[a], drawn[b]) for a, b in sorted(touching)):
            if self.always(first) and self.always(second):
                continue
            self.links.append((first, second))
            either = sorted(set(first.nets) | set(second.nets))
            for net in either:
                for other in either:
                    if other != net:
                        self.cnf.add([-self.literal(first, net), -self.literal(second, other)])
            shared = set(first.nets) & set(second.nets) & set(self.nets)
            if not shared:
                self.cnf.add([-self.on(first), -self.on(second)])

    def build_rules(self, rules, names):
        self.rule_counts = {}
        for constraint in rule_constraints(list(self.shapes.values()), rules, names):
            self.rule_counts[constraint.rule] = self.rule_counts.get(constraint.rule, 0) + 1
            if isinstance(constraint, Forbid):
                shape = self.shapes[constraint.shape]
                if self.always(shape):
                    raise RouterError(f"{self.cell}: fixed shape {shape.name} breaks {constraint.rule}")
                self.cnf.add([-self.on(shape)])
            elif isinstance(constraint, Exclusive):
                first, second = self.shapes[constraint.first], self.shapes[constraint.second]
                if self.always(first) and self.always(second) and not constraint.unless:
                    raise RouterError(f"{self.cell}: fixed shapes {first.name} and {second.name} break {constraint.rule}")
                self.cnf.add([-self.on(first), -self.on(second)] + [self.on(self.shapes[name]) for name in constraint.unless])
            elif isinstance(constraint, NeedsAny):
                shape = self.shapes[constraint.shape]
                given = [-self.on(self.shapes[name]) for name in constraint.given]
                self.cnf.add([-self.on(shape)] + given + [self.on(self.shapes[name]) for name in constraint.others])

    def build_flow(self):
        true = self.cnf.true
        for net, terminals in self.nets.items():
            edges = []
            for first, second in self.links:
                if net in first.nets and net in second.nets:
                    edges.append((first.name, second.name, true))
            # each column's diffusion joins the stacks on it
            for shape in self.shapes.values():
                if shape.kind == "stack" and net in shape.nets:
                    edges.append((shape.terminal, shape.name, true))
            for key in terminals:
                for node, condition in self.frame.attach[key]:
                    edges.append((key, node, condition))
            root = terminals[0]
            for sink in terminals[1:]:
                self.commodity(net, root, sink, edges)

    def node_literal(self, net, node):
        if isinstance(node, tuple):
            if node[0] == "hub":
                return self.frame.hubs.get(node[1:], {}).get(net, -self.cnf.true)
            return self.cnf.true
        return self.literal(self.shapes[node], net)

    def commodity(self, net, source, sink, edges):
        incoming, outgoing = {}, {}
        blocked = -self.cnf.true
        for first, second, condition in edges:
            if condition == blocked:
                continue
            for tail, head in ((first, second), (second, first)):
                if head == source or tail == sink:
                    continue
                # terminals are ends of a path, never a way through
                if isinstance(tail, tuple) and tail[0] != "hub" and tail not in (source, sink):
                    continue
                if isinstance(head, tuple) and head[0] != "hub" and head not in (source, sink):
                    continue
                literals = [self.node_literal(net, tail), self.node_literal(net, head), condition]
                if blocked in literals:
                    continue
                flow = self.cnf.new()
                self.flows += 1
                for literal in literals:
                    if literal != self.cnf.true:
                        self.cnf.add([-flow, literal])
                outgoing.setdefault(tail, []).append(flow)
                incoming.setdefault(head, []).append(flow)
        if not outgoing.get(source) or not incoming.get(sink):
            raise RouterError(f"{self.cell}: net {net} has no path from {source} to {sink}")
        self.cnf.add(list(outgoing[source]))
        self.cnf.at_most_one(outgoing[source])
        self.cnf.add(list(incoming[sink]))
        self.cnf.at_most_one(incoming[sink])
        # nodes in a fixed order, so that a run is reproducible under any hash seed
        for node in sorted(set(incoming) | set(outgoing), key=str):
            if node in (source, sink):
                continue
            self.cnf.balance(incoming.get(node, []), outgoing.get(node, []))

    # solving
    def checker(self):
        if getattr(self, "incremental", None) is None:
            self.incremental = Incremental(self.cell, self.cnf)
        return self.incremental

    def routable(self, assumptions=(), conflicts=None):
        answer, self.sat_report = self.checker().check(list(assumptions), conflicts or SAT_CONFLICTS)
        self.sat_model = self.sat_report.pop("model")
        return answer

    def solve(self, assumptions=(), conflicts=CP_CONFLICTS, work=CP_WORK, seed=SEED):
        """Least wire length and Metal2 by CP-SAT; returns the active shapes with their nets."""
        model = cp_model.CpModel()
        variables = [None] + [model.NewBoolVar(f"v{index}") for index in range(1, self.cnf.count + 1)]

        def lit(literal):
            return variables[literal] if literal > 0 else variables[-literal].Not()

        for clause in self.cnf.clauses:
            model.AddBoolOr([lit(literal) for literal in clause])
        for literals in self.cnf.groups:
            model.AddAtMostOne([lit(literal) for literal in literals])
        for into, out in self.cnf.balances:
            for flow in into:
                model.AddBoolOr([lit(-flow)] + [lit(literal) for literal in out])
            for flow in out:
                model.AddBoolOr([lit(-flow)] + [lit(literal) for literal in into])
        for literal in assumptions:
            model.AddBoolOr([lit(literal)])

        # start from the routing of the SAT check
        for literal in getattr(self, "sat_model", None) or ():
            if abs(literal) <= self.cnf.count:
                model.AddHint(variables[abs(literal)], literal > 0)
        model.Minimize(sum(shape.cost * variables[self.active[shape.name]]
                           for shape in self.shapes.values() if not shape.fixed and shape.cost))

        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = seed
        solver.parameters.max_number_of_conflicts = conflicts
        solver.parameters.max_deterministic_time = work
        begin = time.process_time()
        status = solver.Solve(model)
        self.cp_report = {"status": solver.StatusName(status), "objective": solver.ObjectiveValue() if status in (cp_model.OPTIMAL, cp_model.FEASIBLE) else None,
                          "bound": solver.BestObjectiveBound(), "conflicts": solver.NumConflicts(),
                          "deterministic_time": round(solver.deterministic_time, 3),
                          "cpu_s": round(time.process_time() - begin, 3)}
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            raise RouterError(f"{self.cell}: CP-SAT ended {solver.StatusName(status)}")
        chosen = {}
        for (name, net), variable in self.net_of.items():
            if solver.BooleanValue(variables[variable]):
                chosen[name] = net
        self.devices = [shape for shape in self.frame.fixed
                        if shape.name not in self.present or solver.BooleanValue(lit(self.present[shape.name]))]
        self.dropped = self.detached(chosen)
        return {name: net for name, net in chosen.items() if name not in self.dropped}

    def detached(self, chosen):
        """Chosen shapes that reach no device or rail; a feasible answer may hold them, and they carry nothing."""
        drawn = set(chosen) | {shape.name for shape in self.devices}
        neighbours = {}
        for first, second in self.links:
            if first.name in drawn and second.name in drawn:
                neighbours.setdefault(first.name, []).append(second.name)
                neighbours.setdefault(second.name, []).append(first.name)
        reached = set()
        stack = [name for name in drawn if self.shapes[name].kind in ("stack", "gate", "rail")]
        while stack:
            name = stack.pop()
            if name in reached:
                continue
            reached.add(name)
            stack += neighbours.get(name, [])
        return sorted(set(chosen) - reached)


class Incremental:
    """Cadical195 on one cell's clauses, asked again under the literals of each placement.

    Clauses learned under one placement stay for the next, as none of them
    rests on an assumption.
    """

    def __init__(self, cell, cnf):
        begin = time.process_time()
        self.cell = cell
        clauses, self.variables = cnf.encoded()
        self.clauses = len(clauses)
        self.solver = Cadical195(bootstrap_with=clauses)
        self.load_s = round(time.process_time() - begin, 3)
        self.conflicts = 0
        self.calls = 0

    def check(self, assumptions, conflicts):
        begin = time.process_time()
        self.solver.conf_budget(conflicts)
        answer = self.solver.solve_limited(assumptions=assumptions)
        total = self.solver.accum_stats().get("conflicts", 0)
        used, self.conflicts = total - self.conflicts, total
        self.calls += 1
        report = {"variables": self.variables, "clauses": self.clauses, "assumptions": len(assumptions),
                  "conflicts": used, "cpu_s": round(time.process_time() - begin, 3),
                  "answer": {True: "routable", False: "unroutable", None: "unknown"}[answer]}
        # solve_limited gives None when the budget runs out, which must never read as unroutable
        if answer is None:
            raise Unknown(f"{self.cell}: routability undecided within {conflicts} conflicts")
        report["model"] = self.solver.get_model() if answer else None
        return answer, report
