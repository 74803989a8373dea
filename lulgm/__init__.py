import argparse


class Help(argparse.ArgumentDefaultsHelpFormatter):
    """Help that shows the default of each option that takes a value and has one."""

    def _get_help_string(self, action):
        if action.default is None or action.default is argparse.SUPPRESS or action.nargs == 0:
            return action.help
        return super()._get_help_string(action)
