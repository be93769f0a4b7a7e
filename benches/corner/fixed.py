"""Fixed-size subcircuits."""
import ast
import math
import operator
import pathlib
import re


class FixError(RuntimeError):
    pass


NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NAME = re.compile(r"(?<![\w.])([a-z_]\w*)", re.I)
FUNCS = {"max": max, "min": min, "abs": abs, "sqrt": math.sqrt, "exp": math.exp,
         "log": math.log, "pow": math.pow}
BINOPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
          ast.Div: operator.truediv, ast.Pow: operator.pow}
UNOPS = {ast.USub: operator.neg, ast.UAdd: operator.pos}


def number(text):
    """A SPICE number with its scale letter (0.42, 10f, 2meg), or None."""
    m = NUMBER.match(text.strip())
    if not m:
        return None
    return float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)


def _arith(node):
    if isinstance(node, ast.Expression):
        return _arith(node.body)
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.BinOp) and type(node.op) in BINOPS:
        return BINOPS[type(node.op)](_arith(node.left), _arith(node.right))
    if isinstance(node, ast.UnaryOp) and type(node.op) in UNOPS:
        return UNOPS[type(node.op)](_arith(node.operand))
    if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
            and node.func.id.lower() in FUNCS and not node.keywords):
        return float(FUNCS[node.func.id.lower()](*[_arith(a) for a in node.args]))
    raise ValueError("not plain arithmetic")


def value(text, env):
    """A parameter value in a subcircuit's scope: a float where every name in
    it is one of env's, else the expression's text with env's names put in
    (names env lacks are the deck's global parameters, left to ngspice)."""
    t = text.strip()
    if t.startswith("{") and t.endswith("}"):
        t = t[1:-1].strip()
    elif t.startswith("'") and t.endswith("'"):
        t = t[1:-1].strip()
    n = number(t)
    if n is not None:
        return n
    unknown = []

    def put(m):
        key = m.group(1).lower()
        if key in env:
            v = env[key]
            return f"({fmt(v)})" if isinstance(v, float) else f"({v})"
        if key not in FUNCS:
            unknown.append(key)
        return m.group(1)

    t = NAME.sub(put, t)
    if not unknown:
        try:
            return _arith(ast.parse(t.replace("^", "**"), mode="eval"))
        except (SyntaxError, ValueError, TypeError, ZeroDivisionError, OverflowError):
            pass
    return t


def fmt(v):
    """A float to 15 digits, as ngspice writes a parameter it evaluates."""
    return "%.15g" % v


def text_of(v):
    return fmt(v) if isinstance(v, float) else "{" + v + "}"


def logical(text):
    """Lines with their + continuations joined."""
    out = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:]
        else:
            out.append(ln)
    return out


def strip(ln):
    return re.split(r"\s\$|;", ln, maxsplit=1)[0].strip()


class Sub:
    """One .subckt as read: its own subcircuits are local to it."""

    def __init__(self, title, ports, params, head, parent):
        self.title = title
        self.ports = ports
        self.params = params        # [(name, default text)]
        self.head = head
        self.parent = parent
        self.body = []              # [(kind, line)]
        self.local = {}

    def find(self, name, top):
        s = self
        while s is not None:
            if name in s.local:
                return s.local[name]
            s = s.parent
        return top.get(name)


class Netlist:
    """The deck's own subcircuits and top level, the kit's files left out."""

    def __init__(self, skip):
        self.skip = {str(x) for x in skip}
        self.subs = {}
        self.top = []
        self.lib_at = None
        self.all = []

    def check_scopes(self):
        """Refuse a nested subcircuit that differs from another of its name:
        ngspice's parameter handling mixes such a pair (it checks a call
        against the other's parameters), so the deck would not mean what it
        reads as. Equal copies, as an idle driver carries, are kept."""
        seen = {}
        for sub in self.all:
            text = (sub.ports, sub.params, [ln for k, ln in sub.body if k == "elem"],
                    sorted(sub.local))
            name = sub.title.lower()
            if name in seen and seen[name] != text:
                raise FixError(f".subckt {sub.title} is defined twice, differently, "
                               "one nested: not read here")
            seen[name] = text

    def read(self, text, where, in_deck):
        stack = []
        control = False
        for raw in logical(text):
            s = strip(raw)
            low = s.lower()
            if control or low.startswith(".control"):
                control = not low.startswith(".endc")
                self._keep(("raw", raw), stack)
                continue
            if not s or s.startswith("*"):
                if in_deck and not stack:
                    self.top.append(("raw", raw))
                continue
            t = s.split()
            key = t[0].lower()
            if key == ".include":
                path = t[1].strip("'\"")
                if path in self.skip:
                    self._keep(("raw", raw), stack)
                    continue
                if stack:
                    raise FixError(f"{where}: .include inside .subckt {stack[-1].title}")
                try:
                    text2 = pathlib.Path(path).read_text()
                except OSError as exc:
                    raise FixError(f"{where}: cannot read include {path}: {exc}")
                self._mark()
                self.read(text2, path, False)
            elif key == ".subckt":
                if len(t) < 2:
                    raise FixError(f"{where}: unreadable '{s}'")
                ports = [x for x in t[2:] if "=" not in x]
                params = [tuple(x.split("=", 1)) for x in t[2:] if "=" in x]
                if any(p.lower() == "params:" for p in ports):
                    raise FixError(f"{where}: 'params:' in .subckt {t[1]} is not read here")
                self._mark()
                stack.append(Sub(t[1], ports, [(k.lower(), v) for k, v in params], s,
                                 stack[-1] if stack else None))
            elif key == ".ends":
                if not stack:
                    raise FixError(f"{where}: .ends without .subckt")
                sub = stack.pop()
                scope = stack[-1].local if stack else self.subs
                if sub.title.lower() in scope:
                    raise FixError(f"{where}: .subckt {sub.title} defined twice")
                scope[sub.title.lower()] = sub
                self.all.append(sub)
            elif stack and key in (".param", ".func"):
                raise FixError(f"{where}: {key} inside .subckt {stack[-1].title} is not read here")
            elif key.startswith("."):
                self._keep(("raw", s if stack else raw), stack)
            else:
                self._keep(("elem", s if stack else raw), stack)
        if stack:
            raise FixError(f"{where}: .subckt {stack[-1].title} has no .ends")

    def _mark(self):
        """Hold the place of the subcircuits at the first one met."""
        if self.lib_at is None:
            self.lib_at = len(self.top)
            self.top.append(("lib", None))

    def _keep(self, item, stack):
        (stack[-1].body if stack else self.top).append(item)


class Fixer:
    def __init__(self, net):
        self.net = net
        self.made = {}          # (subcircuit, values) -> name of the copy
        self.order = []         # definitions, callees first
        self.names = set(net.subs)
        self.generic = {}       # subcircuit -> its name, written as read

    def free(self, sub):
        """Whether a parameter of sub shows outside braces and calls' values
        (a behavioural source's expression, say), where a copy could not put
        its value in; such a subcircuit is written as read."""
        names = {k for k, _ in sub.params}
        for kind, ln in sub.body:
            if kind != "elem":
                continue
            t = re.sub(r"\{[^{}]*\}", " ", strip(ln)).split()
            if t and t[0][0].lower() == "x":
                t = [x for x in t if "=" not in x]
            if any(m.group(1).lower() in names for m in NAME.finditer(" ".join(t[1:]))):
                return True
        return False

    def fresh(self, title):
        """A name for a copy of title not taken yet."""
        k = 1
        while f"{title}__{k}".lower() in self.names:
            k += 1
        self.names.add(f"{title}__{k}".lower())
        return f"{title}__{k}"

    def call(self, sub, given):
        """The name of a copy of sub fixed at given's values."""
        declared = [k for k, _ in sub.params]
        for k in given:
            if k not in declared:
                raise FixError(f"call of {sub.title} sets {k}, not one of its parameters {declared}")
        if sub.params and self.free(sub):
            return self.as_read(sub)
        env = {}
        for k, v in sub.params:
            env[k] = given[k] if k in given else value(v, env)
        key = (id(sub), tuple((k, text_of(env[k])) for k in declared))
        if key in self.made:
            return self.made[key]
        if not sub.params and sub.parent is None:
            new = sub.title
        else:
            new = self.fresh(sub.title)
        self.made[key] = new
        lines = [self.line(ln, env, sub) if kind == "elem" else ln for kind, ln in sub.body]
        note = [f"* {sub.title} at " + " ".join(f"{k}={v}" for k, v in key[1])] \
            if sub.params else []
        self.order.append("\n".join(note + [f".subckt {new} {' '.join(sub.ports)}"] + lines
                                    + [f".ends {new}"]))
        return new

    def as_read(self, sub):
        """sub as read, parameters and all."""
        if sub.local:
            raise FixError(f".subckt {sub.title} takes parameters in a behavioural "
                           "expression and holds subcircuits of its own: not read here")
        if id(sub) in self.generic:
            return self.generic[id(sub)]
        for kind, ln in sub.body:
            t = [x for x in strip(ln).split() if "=" not in x]
            if kind == "elem" and t[0][0].lower() == "x" and sub.find(t[-1].lower(), self.net.subs):
                raise FixError(f".subckt {sub.title} takes parameters in a behavioural "
                               "expression and calls subcircuits: not read here")
        new = sub.title if sub.parent is None else self.fresh(sub.title)
        self.generic[id(sub)] = new
        head = sub.head.split()
        self.order.append("\n".join([" ".join([head[0], new] + head[2:])]
                                    + [ln for _, ln in sub.body] + [f".ends {new}"]))
        return new

    def line(self, ln, env, scope=None):
        """One element line in a scope: calls fixed, braces evaluated."""
        s = strip(ln)
        if s[0].lower() != "x":
            shadowed([x.split("=", 1) for x in s.split() if "=" in x], env, s)
            return re.sub(r"\{[^{}]*\}", lambda m: text_of(value(m.group(0), env)), ln)
        t = s.split()
        pos = [x for x in t if "=" not in x]
        kv = [x.split("=", 1) for x in t if "=" in x]
        if len(pos) < 2:
            raise FixError(f"unreadable call '{s}'")
        model = pos[-1].lower()
        sub = scope.find(model, self.net.subs) if scope else self.net.subs.get(model)
        if sub is not None:
            declared = {k for k, _ in sub.params}
            for k, _ in kv:
                if k.lower() not in declared | {"m"}:
                    raise FixError(f"'{s}' sets {k}, not one of {sub.title}'s parameters "
                                   f"{sorted(declared)}")
            given = {k.lower(): value(v, env) for k, v in kv if k.lower() in declared}
            new = self.call(sub, given)
            if new in self.generic.values():
                return " ".join(pos[:-1] + [new]
                                + [f"{k}={text_of(value(v, env))}" for k, v in kv])
            rest = [f"{k}={text_of(value(v, env)) if '{' in v else v}"
                    for k, v in kv if k.lower() not in declared]
            return " ".join(pos[:-1] + [new] + rest)
        if model.startswith("sky130_fd_pr__"):
            shadowed(kv, env, s)
            out = [f"{k}={text_of(value(v, env)) if '{' in v else v}" for k, v in kv]
            return " ".join(pos + out)
        raise FixError(f"subcircuit {pos[-1]} is called but defined nowhere: '{s}'")


def shadowed(kv, env, s):
    """Refuse a line that sets a device parameter named as one of its
    subcircuit's parameters to another value and uses that name again:
    ngspice reads the later use as the device's new value, a copy would
    read the subcircuit's, and the two netlists would differ."""
    for k, v in kv:
        k = k.lower()
        if k not in env or re.fullmatch(r"\{\s*" + k + r"\s*\}", v.strip(), re.I):
            continue
        others = " ".join(x for kk, x in kv if kk.lower() != k)
        if any(m.group(1).lower() == k for m in NAME.finditer(others)):
            raise FixError(f"'{s}' sets {k} and uses parameter {k} again: ngspice reads "
                           "the device's value there, not the parameter; rename the parameter")


def fix_sizes(deck_text, skip=()):
    """The deck with every file it includes (but those in skip, the kit's)
    read in, and each subcircuit that takes parameters written out once for
    each set of values it is called with, those values in place of its
    expressions: the same devices and sizes. ngspice's expansion of
    parameterised subcircuits grows faster than their calls, and a deck of
    fixed-size copies expands and parses in a fifth of the time. A
    subcircuit whose parameter shows outside braces (a behavioural
    expression) is written as read; one nested in another gets a name of
    its own. Raises FixError on an include it cannot read, a call of a
    subcircuit defined nowhere, or a parameter a subcircuit does not take."""
    net = Netlist(skip)
    net.read(deck_text, "deck", True)
    net.check_scopes()
    fx = Fixer(net)
    out = []
    for kind, ln in net.top:
        out.append(fx.line(ln, {}) if kind == "elem" else ln)
    if net.lib_at is not None:
        out[net.lib_at] = "\n".join(["* fixed-size subcircuits (benches/corner/fixed.py)"]
                                    + fx.order + ["* end of fixed-size subcircuits"])
    return "\n".join(out) + "\n"
