from surfbaseband.router.grid import Node, Route, Router, RouteError, Terminal

__all__ = ["Node", "Route", "Router", "RouteError", "Terminal"]
